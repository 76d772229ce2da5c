# peal4c

peal4c is one channel of an auditory filter bank for a hearing-aid or cochlear-implant chip on IHP SG13G2. It is a capacitively coupled current conveyor (C4) bandpass with about 26 dB of passband gain and a Q near 2. A 6-bit current DAC tunes its centre frequency across the speech band, a test path copies the filter output to a tester pin, and a small SystemVerilog controller loads the code and the mode bits over a serial port.

Every analog block is a transistor-level xschem schematic on the kit's sg13_lv MOS and cap_cmim. The C4 core is also drawn in Magic (layout/c4_core.tcl, `make layout`), is DRC and LVS clean in `signoff run signoff/c4_core.toml`, and every bench of the channel simulates its extraction. The other blocks are simulated from their schematics with the kit's junction areas.

## Block diagram

```
                 iref (5 nA, from the host)
                   |
             +-------------+  bp_ref  +-------------+  bp_t
             | bias_mirror |--------->|  tune_dac   |----------------+
             +-------------+          +-------------+                |
               |  |  |  bn_ls, bp_r     ^  ^                         |
               |  |  +-------------+    |  | code[5:0], settle       |
               |  |                |    |  |                         v
   mic --10k-- in ---------------->|  c4_core (C1, C2, CW, CL,  |--> out
               |  |                |  M1..M3, Md, Mf, Ml, Mr,   |
               |  |                |  Mls, replica)             |--+ ls
               |  |                +----------------------------+  |
               |  | bp_buf (only with test_en)                     |
               |  +----------------->+-----------+ <---------------+
               |                     | test_buf  |-------------------------> pin (20 pF || 1 MOhm)
               |                     +-----------+
   sclk, sdi, cs_n, rst_n --> ctrl (SystemVerilog) --> code[5:0], test_en, settle ; sdo
```

peal4c.spice (in spice/) places the four leaves and is the cell that every bench instantiates. The controller runs in the channel bench through ngspice's d_cosim with Icarus Verilog.

| Block | Source | What it does |
|---|---|---|
| c4_core | xschem/c4_core.sch, layout/c4_core.tcl | C4 bandpass: M1 in weak inversion on the raised source Md with cascode M2, stacked pMOS source M3, pMOS follower Mf behind the Ca/Cb attenuator, feedback source Ml, level shifter Mls (its output ls feeds the test path), MOS resistor Mr with its bias, and the full-current replica that holds g and out while settle is high |
| tune_dac | xschem/tune_dac.sch | base of 3 units plus binary branches of 1 to 32 units, summing mirror, and the bp_t low-pass filter (pMOS resistor in weak inversion, 133 pF), shorted while settle is high |
| bias_mirror | xschem/bias_mirror.sch | cascoded mirrors from iref that make bp_ref, bn_ls, bp_r, and bp_buf while test_en is high |
| test_buf | xschem/test_buf.sch | transmission-gate mux on ls with its off-state clamp and a pMOS source follower (about 1.2 uA in test mode) driving the pin |
| ctrl | rtl/ctrl.sv | 8-bit serial frame (settle, test_en, code[5:0], MSB first), latched only after exactly 8 sclk edges, read back on sdo; rst_n gives code 7, test_en 0, settle 1 |

Block notes are in doc/blocks/, design failures with their causes and fixes in doc/design_notes.md, and the review of the plan in doc/design_review.rst.

## Results

The table gives the specification's rows at code 7 unless the row says otherwise; a run writes the same figures to build/signoff/peal4c/spec/table.md. Rows not met at every corner, and rows whose benches are not built yet, are listed with their figures and reasons in signoff/pending, which CI prints.

| Row | Limit | At tt | At slow_cold, fast_hot | State |
|---|---|---|---|---|
| gain (ac.gain_db) | 24.5 to 27.5 dB | 25.27 dB | 25.24, 27.74 dB | missed at fast_hot |
| q (ac.q) | at least 1.5 | 2.16 | 2.41, 2.94 | met |
| tune_low (tune.f_low_hz, 10 samples) | at most 500 Hz | 356 to 410 Hz | no value, 342 to 507 Hz | missed at fast_hot, not measured at slow_cold |
| tune_high (tune.f_high_hz, 10 samples) | at least 5 kHz | 4.26 to 4.79 kHz | no value, 2.82 to 2.95 kHz | missed |
| tune_monotonic (10 samples) | 1 | 1 in 10 of 10 | no value, 1 in 10 of 10 | not measured at slow_cold |
| noise (noise.in_uv) | at most 35 uV | 43.8 uV | 40.5, 41.5 uV | missed |
| thd (thd.thd_pct) | at most 2% | 0.98% | 0.99%, 17.2% | missed at fast_hot |
| testmode_shift | at most 3% | 1.65% | 1.54%, 1.51% | met |
| testmode_track | at most 0.5 dB | 0.0004 dB | 0.0020, 0.0001 dB | met |
| power (tt only) | at most 300 nW | 154.9 nW | | met |
| main_typical (channel.gain_db, tt only) | 24.5 to 27.5 dB | 25.29 dB | | met |
| main_corners (channel.ok) | 1 | 0 | 0, 0 | missed: out moves 83 to 276 mV after a release to code 63 |
| stability (stab.ring_ratio) | at most 0.1 | 0.0044 | no value, 1.08 | missed at fast_hot, not measured at slow_cold |
| ac_op_held, noise_op_held (own rows) | 1 | 1 | 1, 1 | met |
| gain_low_code, q_low_code (own rows, code 1) | 24.5 to 27.5 dB; at least 1.5 | 26.05 dB, 2.02 | 25.53 dB, 2.06; 37.6 dB, 12 at an .op not held | gain missed at fast_hot |
| gain_high_code, q_high_code (own rows, code 63) | 24.5 to 27.5 dB; at least 1.5 | 23.31 dB, 2.53 | no value; 27.97 dB, 5.35 | gain missed |
| ac_low_op_held, ac_high_op_held (own rows) | 1 | 1, 1 | 1, no value; 0, 1 | missed |
| model_f0, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | not built |

Every value is from the schematic netlists, in one `signoff run signoff/peal4c.toml` on 8 cores (13 min 44 s); the own rows at codes 1 and 63 come from `signoff sim signoff/peal4c.toml ac_low` and `ac_high` at each corner with --samples 0, on the same netlists. The stretch rows dynamic_range and q_amplitude wait for the model.

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off command, whose last line SIGNOFF PASS is the only signed-off state), xschem, ngspice with the IHP SG13G2 models under $PDK_ROOT (default /opt/pdk), Icarus Verilog (iverilog, with ngspice's d_cosim support for it), Magic and KLayout with the kit's set-up, GNU make, patch, rsync, and Python 3 with NumPy, pytest and the klayout module. `.ci/run` installs the apt and pip packages itself.

Two commands do all the set-up and run the work:

```
make channel    # main job: builds the netlists, the controller and the core's layout, runs the channel bench at tt and prints its figures
make test       # builds the same and passes the unit tests of the controller, the benches' measurement scripts and the layout checks
```

The whole sign-off runs with `signoff run signoff/peal4c.toml` and `signoff run signoff/c4_core.toml` (the drawn core alone: DRC, LVS, a core bench and the project's own LU.b and wide-metal checks) from the project's root, and `.ci/run` does all of it on a fresh machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this release.

signoff/peal4c.limits.toml is a copy of the locked limits, kept unchanged. signoff/peal4c.toml adds the leaves, the core's layout, the benches, the project's own rows and goals, and the planted DAC fault; signoff/c4_core.toml carries the planted layout fault.
