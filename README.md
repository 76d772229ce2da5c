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
| c4_core | xschem/c4_core.sch, layout/c4_core.tcl | C4 bandpass: M1 in weak inversion on the raised source Md with cascode M2, stacked pMOS source M3 beside the push-pull source Mp (its gate h driven from x by the divider CC/CH, its DC from bp_t through the MOS resistor Rh, which cancels M1's second harmonic), pMOS follower Mf behind the Ca/Cb attenuator, feedback source Ml, level shifter Mls (its output ls feeds the test path), MOS resistor Mr with its bias, and the full-current replica that holds g and out while settle is high |
| tune_dac | xschem/tune_dac.sch | base of 3 units plus binary branches of 1 to 32 units, summing mirror, and the bp_t low-pass filter (pMOS resistor in weak inversion, 133 pF), shorted while settle is high |
| bias_mirror | xschem/bias_mirror.sch | cascoded mirrors from iref that make bp_ref, bn_ls, bp_r, and bp_buf while test_en is high |
| test_buf | xschem/test_buf.sch | transmission-gate mux on ls with its off-state clamp and a pMOS source follower (about 1.2 uA in test mode) driving the pin |
| ctrl | rtl/ctrl.sv | 8-bit serial frame (settle, test_en, code[5:0], MSB first), latched only after exactly 8 sclk edges, read back on sdo; rst_n gives code 5, test_en 0, settle 1 |

Block notes are in doc/blocks/, design failures with their causes and fixes in doc/design_notes.md, and the review of the plan in doc/design_review.rst.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of a7832b2 (`signoff run signoff/peal4c.toml`, 8 cores), unless it names another run; later commits change only documents, plots, records and signoff/pending. c4_core is simulated from its extraction (the layout key in signoff/peal4c.toml); tune_dac, bias_mirror and test_buf from their schematics with the kit's junction areas and estimated wire loads. Rows are at code 5, the code nearest to 1 kHz at tt (945 Hz), unless they say otherwise; rows with samples give the range over 10 fixed-seed mismatch samples. A run writes the same figures to build/signoff/peal4c/spec/table.md and values.csv. Rows not met, and parts not built yet, are listed with their figures and reasons in signoff/pending, which CI prints.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| gain (ac.gain_db) | 24.5 to 27.5 dB | 26.19 dB | 26.31 dB | 25.72 dB | met |
| q (ac.q) | at least 1.5 | 2.41 | 2.43 | 2.34 | met |
| tune_low (tune.f_low_hz, 10 samples) | at most 500 Hz | 350 to 390 Hz | 359 to 407 Hz | 397 to 415 Hz | met |
| tune_high (tune.f_high_hz, 10 samples) | at least 5 kHz | 6.17 to 6.93 kHz | 6.14 to 7.00 kHz | 6.60 to 7.01 kHz | met |
| tune_monotonic (10 samples) | 1 | 1 in all | 1 in all | 1 in all | met |
| tune_high_hot (own, ac_high.f0_hz, code 63 at 70 C, 10 samples) | at least 5 kHz | 5.62 to 6.07 kHz | 5.08 to 5.63 kHz | | met |
| tune_low_cold (own, ac_low.f0_hz, code 0 at 0 C, 10 samples) | at most 500 Hz | | | 405 to 454 Hz | met |
| noise (noise.in_uv, 100 Hz to 10 kHz, input-referred) | at most 35 uV | 25.6 uV | 23.6 uV | 28.7 uV | met |
| thd (thd.thd_pct, 10 mVpp at f0) | at most 2% | 1.26% | 1.39% | 1.02% | met |
| thd_settled (own, after 200 ms of the tone) | at most 2% | 1.26% | 1.41% | 1.02% | met |
| testmode_shift | at most 3% | 0.039% | 0.021% | 0.18% | met |
| testmode_track | at most 0.5 dB | 0.071 dB | 0.069 dB | 0.066 dB | met |
| power (tt only) | at most 300 nW | 167 nW | | | met |
| main_typical (channel.gain_db, tt only) | 24.5 to 27.5 dB | 26.21 dB | | | met |
| main_corners (channel.ok) | 1 | 1 | 1 | 1 | met |
| stability (stab.ring_ratio) | at most 0.1 | 0.045 | 0.0093 | 0.0060 | met |
| psrr (own, codes 0, 5 and 63) | at least 40 dB | 4.3 to 7.2 dB | 4.4 to 7.2 dB | 4.1 to 7.2 dB | missed, pending |
| ac_op_held, noise_op_held (own) | 1 | 1 | 1 | 1 | met |
| gain_low_code, q_low_code (own, code 0) | 24.5 to 27.5 dB; at least 1.5 | 26.51 dB, 2.45 | 26.75 dB, 2.48 | 25.51 dB, 2.27 | met |
| gain_high_code, q_high_code (own, code 63) | 24.5 to 27.5 dB; at least 1.5 | 25.34 dB, 2.43 | 24.85 dB, 2.30 | 25.23 dB, 2.44 | met |
| ac_low_op_held, ac_high_op_held (own) | 1 | 1 | 1 | 1 | met |
| dac_monotonic (own, 10 samples, tt) | 1 | 1 in all | | | met |
| hold_quiet (own) | at most 5 mV | 0.28 mV | 0.22 mV | 0.32 mV | met |
| hold_recovery (own) | at most 20 mV | 8.2 mV | 1.5 mV | 0.23 mV | met |
| release_mismatch (own, 10 samples, tt) | -20 to 20 mV | -14.6 to -7.4 mV | | | met |
| q_mismatch, gain_mismatch (own, 10 samples, tt) | at least 1.5; 24.5 to 27.5 dB | 2.38 to 2.44; 26.00 to 26.26 dB | | | met |
| model_f0 (model.f0_error_pct) | at most 5% | 0.38% | 0.84% | 1.15% | met |
| model_gain, model_q (own, the model's equation (1)) | 24.5 to 27.5 dB; at least 1.5 | 27.13 dB, 2.66 | 27.24 dB, 2.68 | 26.96 dB, 2.65 | met |
| dynamic_range (model.dr_db, stretch) | at least 48 dB | 47.8 dB | 48.6 dB | 47.2 dB | missed, printed |
| q_amplitude (model.q_drop_pct, stretch) | none | 19.0% | 38.2% | 26.3% | printed |
| logic_bench, logic_reset (Icarus, tt only) | 0; 0 | 0; 0 | | | met |
| flow_setup, flow_hold (routed, slow and fast corners, 5% derate) | at least 0 ns | 48.57 ns; 0.182 ns | | | met |
| flow_route (routed) | 0 | 0 | | | met |

THD is now second harmonic of Mf alone: the push-pull source cancels M1's share (0.23% left of 2.33%), and Mf's share is 1.28% at tt (doc/records/thd_split.txt). The supply reaches out through Mp, whose source is vdd while its gate follows x, so the project's psrr row is missed by about 35 dB; doc/design_notes.md and signoff/pending give the measurements and the fix that is needed.

f0 goes as the tuning current over U_T, and the DAC's current is a fixed ratio of the host's reference, so f0 falls by about 20% from 0 C to 70 C. The tune_high_hot and tune_low_cold rows hold the ends of the range at the crossings where they sit closest to their limits (code 63 hot with tt devices and with ss devices at 1.08 V and wcs capacitors, code 0 cold with ff devices at 1.32 V and bcs capacitors). The thin margins are tune_high_hot at 5.08 kHz in its worst sample and the gain at code 63 at slow_cold (24.85 dB), which pull against each other: more current at code 63 takes M3 toward the edge of saturation at 1.08 V and 0 C (doc/design_notes.md, Tuning range). The stability figure at tt comes from a 0.6 mV difference between the stepped and the unstepped transients near the eleventh period (code 0, test mode on), while the step response itself has fallen below 4% of its first peak by the fourth period. A0 at code 5 is 44.2, 44.6 and 50.3 dB (ac.a0_db), under the 60 dB that the architecture plans; it is listed in signoff/pending with the other open items of the design. At 10 mVpp the model's THD (1.63, 1.82 and 1.47%) is pessimistic by about a third, and the model puts 3% THD at about 18 mVpp in, so the dynamic range stretch row reads 47.2 to 48.6 dB. At slow_cold, above 10 mVpp, the model's dynamic range and fall of Q are optimistic against the transistors, whose out comes within about 60 mV of the 1.08 V supply on its positive peaks (doc/datasheet.rst, Results, gives the figures and their runs). The planted faults are each caught in the same run: the DAC fault by dac_monotonic, the Ca fault by model_gain, the LSB-first controller by logic_bench, and the missing tie ring by the layout's own LU.b row. The same run of `signoff run signoff/c4_core.toml` gives SIGNOFF PASS for the drawn core alone (doc/blocks/c4_core_layout.md), whose area is 0.771 mm2. .ci/run took 64 min 26 s of wall time, over the 30 minutes that CI aims at (signoff/pending).

## Set-up

The project needs these tools on the PATH: `signoff` (the project's sign-off command, whose last line SIGNOFF PASS is the only signed-off state), xschem, ngspice with the IHP SG13G2 models under $PDK_ROOT (default /opt/pdk), Icarus Verilog (iverilog, with ngspice's d_cosim support for it), Magic and KLayout with the kit's set-up, OpenROAD and Yosys with OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) for the controller's flow, GNU make, patch, rsync, and Python 3 with NumPy, pytest and the klayout module. `.ci/run` installs the apt and pip packages itself. `make plots` redraws the datasheet's plots from a sign-off run and also needs matplotlib, which CI does not use.

Two commands do all the set-up and run the work:

```
make channel    # main job: builds the netlists, the controller and the core's layout, runs the channel bench at tt and prints its figures
make test       # builds the same and passes the unit tests of the controller, the model, the flow script, the benches' measurement scripts and the layout checks
```

The whole sign-off runs with `signoff run signoff/peal4c.toml` and `signoff run signoff/c4_core.toml` (the drawn core alone: DRC, LVS, a core bench and the project's own LU.b and wide-metal checks) from the project's root, and `.ci/run` does all of it on a fresh machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the state of this release.

signoff/peal4c.limits.toml is a copy of the locked limits, kept unchanged. signoff/peal4c.toml adds the leaves, the core's layout, the benches, the project's own rows and goals, and three planted faults (a wrong unit count in the DAC's top branch, Ca drawn at twice its size, and a controller that shifts LSB first); signoff/c4_core.toml carries the planted layout fault, a missing tie ring.

## Model, controller and datasheet

The model (model/) is equation (1) of "A Five-Transistor Bandpass Filter Element" with C2eff in place of C2, the amplifier's transconductance made of M1 and the push-pull source Mp through its divider, whose share fades below h's corner, and its large-signal form, node equations of x, out and h integrated in Python with M1, Mf, M3 and Mp taken from tables. Every parameter comes from block runs on the netlist that signoff simulates at the same corner: the DAC at code 5 for I_tau_h and I_tau_l, M1 under its cascode over x and out, Mp over its gate and h's network for the divider and its corner, the follower and the attenuator for kappa_p, a and b, and the capacitor arrays and the devices on x and out for the capacitances. The model bench (benches/run_model.py) then runs the ac and noise decks on the transistors and prints the model's f0 against theirs, its own gain and Q, THD and Q against amplitude, and the dynamic range.

The controller (rtl/ctrl.sv) is signed off by a self-checking testbench in Icarus (tb/ctrl_tb.sv, benches/run_logic.py) and by the kit's stock OpenROAD flow (flow/run_flow.py), which routes it and times it at the slow and fast corners with a 5% derate. doc/blocks/ctrl.md gives the host's timing and the flow's settings.

The datasheet is doc/datasheet.rst, with its plots in doc/plots/ and their generator doc/plots/plots.py.
