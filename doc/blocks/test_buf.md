# test_buf

test_buf copies the core's level-shifted output `ls` to the tester pin. A transmission gate (M3, M4) connects `ls` to the gate of a pMOS source follower M6, whose source and own n-well sit at `pin` and whose drain goes to vss. M7, thirty-two fingers of the bias block's 2u/1u pMOS unit on `bp_buf`, feeds 1.2 to 1.4 uA from vdd into `pin`. The block makes its own complement of `test_en` with the inverter M1, M2.

The mux takes `ls` and not `out` because of headroom. In the rebuilt core `out` sits up to about 0.9 V (0.83 V at slow_cold and code 5), and one follower VSG above that would put `pin` above a 1.08 V supply. `ls` sits one Mls VGS lower, at about 0.21 to 0.38 V over the corners and codes, and follows `out` with the gain of Mls. The pin's DC gain therefore contains Mls as well as the buffer, and the tester divides it out.

In test mode `pin` sits one VSG above `ls` (0.21 V at fast_hot, 0.30 V at tt, 0.38 V at slow_cold). The gain from `ls` to `pin` is 0.935 to 0.962, set by M6's gm against the 1 MOhm load and the output conductances, and its pole on the 20 pF pin is above 120 kHz. M4 carries the signal, and M3, the p side of the gate, is barely on at these levels.

While `test_en` is low the gate opens, the clamp M5 pulls the follower gate to vdd, and bias_mirror parks `bp_buf` at vdd through MP7, so M6 and M7 are both off. `ls` then sees only the junctions and overlaps of the open gate and the 10 fF wire estimate. Because the follower gate sits at vdd, M6 stays off for any voltage on `pin` up to vdd.

`ls` is a weak node. Mls drives it with a 5 nA sink, so its output resistance is near U_T / 5 nA, about 5 MOhm, and every block bench drives `ls` through 5 MOhm. The DC current that the buffer pushes into `ls` must stay far below the 5 nA. It is at most 33 pA in test mode and 12 pA with test mode off (both at fast_hot), that is 0.65% and 0.24% of the sink, and it moves `ls` by at most 0.16 mV. A scratch run of the same deck with reltol 1e-6, vntol 1 nV and abstol 1 fA gave the same currents to 0.01 pA, so the sign-off options resolve them.

## Ports

| Port | Direction | Use |
|---|---|---|
| ls | in | level-shifted filter output, 0.21 to 0.38 V DC, about 5 MOhm source |
| test_en | in | logic level from the controller, 0 or vdd |
| pin | out | tester pin, 20 pF in parallel with 1 MOhm to vss |
| bp_buf | in | M7's gate, from bias_mirror (vdd while test mode is off) |
| vdd, vss | supply | 1.08 to 1.32 V |

The port order of the subcircuit is `ls test_en pin bp_buf vdd vss`.

## Devices

All transistors are sg13_lv with m=1. Junction areas are left to the kit's subcircuits.

| Device | Role | Type | W / L | Fingers | Reason |
|---|---|---|---|---|---|
| M1 | inverter pull-up | pMOS | 0.3u / 1u | 1 | drives only M3's gate |
| M2 | inverter pull-down | nMOS | 0.15u / 4u | 1 | off with the full supply across it whenever test mode is off |
| M3 | gate, p side | pMOS | 0.15u / 4u | 1 | its off leakage from the clamped side reaches `ls` |
| M4 | gate, n side | nMOS | 0.15u / 0.13u | 1 | carries the on path; smallest gate area, because its gate tunnelling flows into `ls` in test mode |
| M5 | clamp | pMOS | 0.3u / 2u | 1 | holds the follower gate against M6's gate current only; its leakage reaches `ls` in test mode |
| M6 | follower | pMOS | 20u / 0.5u | 4 | low VSG for M7's headroom with 10 um2 of gate, to keep the input capacitance and switch-on charge small |
| M7 | bias source | pMOS | 64u / 1u | 32 | thirty-two copies of bias_mirror's 2u/1u unit |
| CPL, CPF | wire estimates | cap | 10 fF, 2 fF | | `ls` run from the core and the follower gate, until layout |

Wide devices are drawn as fingers of 5 um or less. In our sizing runs a single 160 um finger showed a threshold 0.28 V above the same device in 5 um fingers, which looks like a width limit of the model rather than physics.

M7's current comes from MP6 in bias_mirror, a 2u/1u diode fed by MN6 (4u/2u on `bn_ls`, cascoded by MN6C and switched by MN6S). MN6 gives 37 to 44 nA from the 1 nA unit line, so M7 carries 1.2 to 1.4 uA.

## Results

Every figure is from the schematic netlists with the kit's junction areas and the wire estimates above. No mismatch was run, because nothing in this block depends on matching beyond M7's ratio to its diode. The block benches (benches/blocks/test_buf_*.sp) take the real bias_mirror on an ideal 5 nA reference, with its own supply so that the block's supply current is read alone, and drive `test_en` through 1 kOhm. None of the block runs is part of CI, and each was run once on the present netlists.

### Sign-off rows

From the testmode bench in the sign-off run of .ci/run on a7832b2 (the whole channel at code 5, extracted core). buffer_db is the pin's DC gain over `out` at 1 mHz, Mls included, and ls_db is the part that Mls takes.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| f0_shift_pct | 0.039% | 0.021% | 0.184% | at most 3% |
| track_db | 0.071 dB | 0.069 dB | 0.066 dB | at most 0.5 dB |
| buffer_db | -1.867 dB | -1.771 dB | -1.899 dB | |
| ls_db | -1.370 dB | -1.356 dB | -1.429 dB | |

The bench starts each .op from the end of a transient released from settle and prints no figure unless the two agree within 3 mV on `out` and `ls` (0.57 mV at most in these runs).

### Headroom

The headroom record (doc/records/testbuf_headroom.txt, from `python3 benches/records/test_buf.py headroom`) gives the operating point at `ls` = 0.15, 0.25 and 0.40 V, which bracket the core's 0.21 to 0.38 V, at the three corners and at fast and hot with vdd at 1.08 V. M7 needs its VSD at least 0.1 V above its saturation voltage (the model's vdss). The least margin is 0.215 V, at slow_cold with `ls` at 0.40 V.

The crossings record (doc/records/crossings_buf.txt, from `python3 benches/records/test_buf.py crossings`) repeats this at ss with 1.32 V, at fast and hot with 1.08 V, and with the passives against the transistors (ss with bcs, ff with wcs). The block holds no kit passives, so the passive corners act only through the channel, where the testmode rows stay below 0.28% and 0.02 dB.

### Small signal

From `python3 benches/records/test_buf.py ac` (benches/blocks/test_buf_ac.sp). The input capacitance is read from the current through the 5 MOhm source and contains CPL.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Gain at 1 kHz, `ls` at 0.15 / 0.25 / 0.40 V | 0.953 / 0.947 / 0.935 | 0.962 / 0.958 / 0.949 | 0.951 / 0.947 / 0.937 |
| Largest deviation from the 1 kHz gain, 100 Hz to 10 kHz | 0.028 dB | 0.015 dB | 0.026 dB |
| -3 dB frequency, `ls` at 0.40 V | 124 kHz | 168 kHz | 128 kHz |
| Input capacitance at 1 kHz, test mode | 22.5 to 23.6 fF | 22.0 to 22.1 fF | 22.8 to 26.8 fF |
| Input capacitance at 1 kHz, test mode off | 10.3 fF | 10.3 fF | 10.3 fF |
| `ls` to `pin` at 1 kHz, test mode off | -237 dB | -260 dB | -190 dB |

### Transient

From `python3 benches/records/test_buf.py tran` (benches/blocks/test_buf_tran.sp). `test_en` rises at 0.5 ms with a 10 ns edge, and `ls` carries a 1 kHz tone through 5 MOhm.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `ls` 0.25 V + 50 mV: `pin` within 1 mV of its steady copy after | 15.3 us | 15.6 us | 15.0 us |
| Same: peak-to-peak ratio `pin` / `ls` | 0.947 | 0.958 | 0.947 |
| Same: THD of `pin` | 0.086% | 0.061% | 0.071% |
| `ls` 0.40 V + 70 mV: lowest M7 VSD above vdss | 0.338 V | 0.149 V | 0.527 V |
| Same: highest `pin` | 0.757 V | 0.835 V | 0.673 V |
| Same: THD of `pin` | 0.210% | 0.154% | 0.163% |
| Charge into `ls` at switch-on | 88 fC | 73 fC | 109 fC |
| Charge into `ls` at switch-off | 0.5 fC | 0.5 fC | 2.4 fC |
| Supply current, test mode | 1.21 uA | 1.42 uA | 1.23 uA |
| Supply current, test mode off | 0.28 nA | 0.03 nA | 8.0 nA |

The off current at tt is 0.34 nW of the channel's power budget.

## Switch-on charge

When test mode starts, the follower gate leaves vdd for the level of `ls`, and the charge held on M6's gate goes into `ls` (73 to 109 fC). In the block bench, where `ls` has little more than CPL, that lifts `ls` by 0.7 to 0.9 V for a few microseconds. In the channel the kick is smaller because Mls and the core's own devices load `ls`, and Mls turns off while `ls` is high, so `out` moves by only a few millivolts.

From `python3 benches/records/test_buf.py switch` on an earlier core, at its code 7 (benches/blocks/test_buf_switch.sp, the whole channel released from settle at 5 ms, test mode on from 1 s to 1.5 s, outside settle). On the present netlists the record stops at the release of settle (signoff/pending), so these figures were not rerun:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Peak rise of `ls` at switch-on | 296 mV | 196 mV | 370 mV |
| Peak step of `out` at switch-on | 8.7 mV | 6.1 mV | 12.5 mV |
| `out` back within 1 mV after | 20 us | 17 us | 47 us |
| `out` in test mode against before it | -0.026 mV | -0.003 mV | -0.282 mV |
| Peak step of `out` at switch-off | 0.15 mV | 0.14 mV | 1.05 mV |

The step decays within 50 us, so test mode can be entered with or without settle. The controller's channel bench enters it in a frame with settle set.

## Limits

M6's n-well to substrate junction is not in the device model. It adds to the 20 pF on `pin` and is left to the layout, as are the real wire loads on `ls` and the follower gate.

`bp_buf` carries M7's gate. In the transient bench `pin` settles within 16 us of the `test_en` edge with the real bias line, so no separate figure is kept for it.
