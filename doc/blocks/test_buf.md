# test_buf

test_buf copies the filter output `out` to the tester pin. A transmission gate (M3, M4) connects `out` to the gate of a pMOS source follower M6, whose source and own n-well sit at `pin` and whose drain goes to vss. M7, thirty units of the bias block's 2u/1u pMOS on `bp_buf`, feeds about 3 uA from vdd into `pin`. The block makes its own complement of `test_en` with the inverter M1, M2.

While `test_en` is low the gate opens, the clamp M5 pulls the follower gate to vdd and the bias block parks `bp_buf` at vdd, so M6 and M7 are both off. `out` then sees only the junctions and overlaps of the open gate (below 1 fF). Because the follower gate sits at vdd, M6 stays off for any voltage on `pin` up to vdd, so another channel could drive a shared pin (not simulated).

In test mode `pin` sits one VSG above `out` (0.13 V at fast_hot, 0.24 V at tt, 0.32 V at slow_cold). The gain is 0.97, set by M6's gm (about 65 uS) against the 1 MOhm load and the output conductances. It is flat far beyond 10 kHz, because the pole of that gm on the 20 pF load is near 500 kHz.

## Ports

| Port | Direction | Use |
|---|---|---|
| out | in | filter output, 0.30 to 0.45 V DC, up to 100 mV peak |
| test_en | in | logic level from the controller, 0 or vdd |
| pin | out | tester pin, 20 pF in parallel with 1 MOhm to vss |
| bp_buf | in | M7's gate, from bias_mirror (vdd while test mode is off) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Devices

All devices are sg13_lv with m=1. Junction areas are left to the kit's subcircuits.

| Device | Role | Type | W / L | Fingers | Reason |
|---|---|---|---|---|---|
| M1 | inverter pull-up | pMOS | 0.3u / 1u | 1 | drives only M3's gate |
| M2 | inverter pull-down | nMOS | 0.3u / 4u | 1 | off with the full supply across it whenever test mode is off, so it is long |
| M3 | gate, p side | pMOS | 0.5u / 2u | 1 | long because its off leakage flows into `out` while test mode is off |
| M4 | gate, n side | nMOS | 0.5u / 0.5u | 1 | carries the on path (VGS at least 0.53 V at slow_cold); small, because its gate tunnelling in test mode reaches `out` |
| M5 | clamp | pMOS | 0.5u / 1u | 1 | holds the follower gate at vdd against M6's gate tunnelling; its own off leakage reaches `out` in test mode |
| M6 | follower | pMOS | 320u / 0.2u | 64 | width for a low VSG, which sets M7's headroom; short for a small gate area |
| M7 | bias source | pMOS | 60u / 1u | 30 | thirty 2u / 1u units, matched to the bias block's diode |

M6's width comes from the slow_cold headroom. With `out` at its highest (0.45 V plus 100 mV) and vdd at 1.08 V, `pin` reaches 0.55 V plus VSG, and M7 needs VSD at least 0.1 V above its saturation voltage (the model's vdss, 0.099 V here). In a DC sizing sweep at slow_cold (not kept) the margin above vdss grew slowly with width at l=0.2u, 0.103 V at 240 um, 0.112 V at 320 um and 0.118 V at 400 um. Width costs three things, so we stopped at 320 um. Its drain overlap to vss is most of the input capacitance, its gate tunnelling is most of the off current at tt, and its gate charge is what test mode's switch-on pushes into `out`. Shorter L barely lowers VSG, because the pMOS threshold rises below about 0.3 um.

In our sizing runs a single 160 um finger showed a threshold 0.28 V higher than the same device in 5 um fingers, which looks like a width limit of the model rather than physics. Wide devices in this block are therefore drawn as fingers of 5 um or less.

## Results

Every figure is from the schematic netlist with the kit's junction areas. No wire load is added and no mismatch was run (nothing in this block depends on matching beyond M7's ratio to its diode). The benches drive `out` from an ideal source, so that the current into `out` can be read. `bp_buf` comes from a 2u / 1u pMOS diode on an ideal 100 nA sink, tied to vdd by an ideal switch while `test_en` is low, and the diode has its own supply so that the block's supply current is read alone. A positive current into the block flows out of `out`.

Deck `benches/blocks/test_buf_ac.sp` (operating points, a DC sweep of `out` and AC):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Supply current, test mode | 3.04 uA | 2.98 uA | 3.08 uA |
| Supply current, test mode off | 0.83 nA | 0.12 nA | 10.5 nA |
| M7 VSD above vdss, `out` at 0.55 V | 0.307 V | 0.112 V | 0.521 V |
| `pin` with `out` at 0.55 V | 0.784 V | 0.869 V | 0.676 V |
| Small-signal slope, `out` from 0.20 to 0.55 V | 0.971 to 0.974 | 0.969 to 0.975 | 0.971 to 0.972 |
| Gain at 1 kHz | 0.9725 (-0.242 dB) | 0.9719 (-0.248 dB) | 0.9713 (-0.253 dB) |
| Largest deviation from the 1 kHz gain, 100 Hz to 10 kHz | 0.0012 dB | 0.0011 dB | 0.0015 dB |
| Input capacitance at 1 kHz, test mode, `out` at 0.45 V | 0.127 pF | 0.120 pF | 0.133 pF |
| Input capacitance at 1 kHz, test mode, `out` at 0.30 V | 0.126 pF | 0.122 pF | 0.130 pF |
| Input capacitance at 1 kHz, test mode off | 0.84 fF | 0.87 fF | 0.82 fF |
| DC current into the block from `out` at 0.45 V, test mode | 6 pA | -0.5 pA | -7 pA |
| DC current into the block from `out` at 0.45 V, test mode off | -0.8 pA | -0.04 pA | -32 pA |
| `out` to `pin` at 1 kHz, test mode off | -247 dB | -255 dB | -213 dB |

The input capacitance is at most 1.8% of the 7.5 pF on `out`, against the 5% that keeps test mode's centre frequency shift under 3%. Most of it is M6's gate-to-drain overlap (0.11 pF), since the follower bootstraps the rest of its gate.

The net current from `out` is small partly by cancellation. At fast_hot in test mode the paths are M6's gate tunnelling (0.26 nA to its drain, 0.09 nA from its source), M4's gate tunnelling (0.12 nA) and M5's leakage (0.06 nA). Their magnitudes add up to about 0.53 nA, and the net changes sign with the supply (91 pA at 1.08 V), so 0.53 nA is the bound to budget. With test mode off, M3's leakage of 31 pA is all that reaches `out`.

The off current at fast_hot is M7's leakage (4.9 nA), M6's gate tunnelling through the clamp (3.3 nA) and M2's leakage (1.7 nA). At tt it is 0.83 nA (M6's gate tunnelling 0.57 nA, M7 0.18 nA, M2 0.06 nA), or 1 nW of the channel's power budget.

Deck `benches/blocks/test_buf_tran.sp` (`test_en` rises at 0.5 ms with a 1 ns edge):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `out` 0.40 V + 50 mV at 1 kHz: `pin` within 2 mV of its final offset after | 6.3 us | 7.2 us | 5.4 us |
| Same: peak-to-peak ratio `pin` / `out` | 0.973 | 0.973 | 0.972 |
| Same: THD of `pin` | 0.011% | 0.021% | 0.006% |
| `out` 0.45 V + 100 mV: lowest M7 VSD above vdss | 0.307 V | 0.112 V | 0.521 V |
| Same: highest `pin` | 0.784 V | 0.869 V | 0.676 V |
| Same: THD of `pin` | 0.027% | 0.057% | 0.016% |
| Charge pushed into `out` at switch-on | 0.56 pC | 0.48 pC | 0.66 pC |
| Same, as a step on 7.5 pF alone | 75 mV | 64 mV | 88 mV |
| Charge at switch-off | 0.2 fC | 0.2 fC | 6 fC |
| Supply current before switch-on | 0.83 nA | 0.12 nA | 10.5 nA |

The headroom run at slow_cold keeps M7 0.112 V above vdss at the top of the swing, and `pin` shows no clipping (THD 0.057%).

At fast_hot with vdd at 1.08 V (a crossing, run once with the AC deck) the margin is 0.282 V, the input capacitance 0.134 pF, the current from `out` 91 pA in test mode and -32 pA off, and the off supply current 8.9 nA.

## Switch-on charge

When test mode starts, M6's gate leaves vdd for the level of `out` while `pin` rises from 0 V, and the charge held on M6's gate goes into `out`. The benches measure 0.5 to 0.7 pC. On the 7.5 pF of `out` alone that is a step of 64 to 88 mV, which the core must recover from. It happens once per entry into test mode and not at switch-off. A smaller follower would cut it only at the cost of slow_cold headroom. We suggest entering test mode in a frame with settle set, so that Mo holds `out` at its replica level while the charge arrives, and showing the recovery in the channel benches.

## Limits of this first cut

The margin at slow_cold assumes that `out` stays at or below 0.45 V DC there. It falls about one for one with a higher `out`, so a core that sits 15 mV higher leaves M7 just 0.1 V above vdss.

`test_en` draws up to 6.5 nA in test mode at fast_hot through M2's gate, and `bp_buf` sees M7's gate (0.21 pF). The bench's 100 nA diode settles `pin` within 7 us.

M6's n-well to substrate junction is not in the device model. It adds to the 20 pF on `pin` and is left to the layout.
