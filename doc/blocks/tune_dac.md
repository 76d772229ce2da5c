# tune_dac

tune_dac turns the 6-bit code into the tuning line `bp_t`. Seven pMOS mirror branches on `bp_ref` give a base of 3 units and binary weights of 1 to 32 units, where one unit is the 1 nA of a w=1u l=10u pMOS at `bp_ref`. Each binary branch reaches the summing node through a series pMOS switch, which a small inverter turns on when its code bit is high. The summed (3 + code) nA goes into a cascoded nMOS mirror, which pulls the same current from a pMOS diode of five unit-T fingers (w=0.5u l=20u). The diode gate `bp_diode` reaches `bp_t` through a low-pass filter, a MOS resistor MNF in weak inversion and 78 pF of cap_cmim to vdd. A unit-T device on `bp_t` therefore carries (3 + code) x 0.2 nA, for example 2 nA at code 7.

The summing mirror is cascoded because the lv nMOS has a large output conductance in weak inversion. In our runs the output of a w=0.3u l=20u mirror at 3 nA rose by about 25% per volt of drain voltage at tt, and a plain mirror with its output at 0.5 V came out 8 to 20% high at 3 nA. MNT and MNK copy the drain voltage of the summing diode MNB onto its copy MNC. At 3 nA and fast_hot the nMOS VGS is only 62 mV for MNB and 71 mV for MNT, so MNT is made as narrow and long as the headroom at slow_cold allows (the summing node reaches 0.70 V there at code 63, which leaves MU5 0.36 V).

The filter resistor is set by the DAC current. The fifth unit-T finger MPX feeds MNR, a diode-connected copy of MNF whose source sits at `bp_diode`, and its current flows back into `bp_diode`. All five fingers still share (3 + code) nA, and MNF, with 3 fingers against the 8 of MNR, conducts like 3/8 of (3 + code)/5 nA in weak inversion. We chose this because the gate current on `bp_t` grows with the code. The 20 unit-T test load draws 15 pA at code 7 and 124 pA at code 63 at fast_hot, mostly channel tunnelling. A fixed resistor that drops less than 1 mV at code 63 would be 8 Mohm and would need about 400 pF for a 50 Hz corner. With R scaling as 1/(3 + code) the drop stays below 1 mV at every code, the corner is 50 Hz at code 7 and it moves with the code, so it stays near one twentieth of the centre frequency.

While `settle` is high the small pMOS MPS shorts MNF, so `bp_t` follows a code change as fast as the diode can charge the capacitor. When `settle` falls MPS opens and nothing else changes.

## Ports

| Port | Direction | Use |
|---|---|---|
| bp_ref | in | unit gate from bias_mirror, 1 nA in w=1u l=10u at tt |
| code5 to code0 | in | code bits, logic levels 0 or vdd, code5 is the MSB |
| settle | in | logic level, high shorts the filter resistor |
| bp_t | out | tuning gate, (3 + code) x 0.2 nA per unit-T device |
| vdd, vss | supply | 1.08 to 1.32 V |

The port order of the subcircuit is `bp_ref code5 code4 code3 code2 code1 code0 settle bp_t vdd vss`.

## Devices

All devices are sg13_lv with m=1 except C1. Junction areas are left to the kit's subcircuits. Multi-finger devices stand for repeated units, and their mismatch scales with the whole area as for the same number of separate units.

| Device | Role | Type | W / L | Fingers | Reason |
|---|---|---|---|---|---|
| MUB | base branch | pMOS | 3u / 10u | 3 | three units, always on |
| MU0 to MU5 | binary branches | pMOS | 1u to 32u / 10u | 1 to 32 | unit fingers, so weights follow finger counts, and MU5's 320 um2 puts its sigma near 0.1 unit |
| MSB | base switch | pMOS | 0.15u / 20u | 1 | always on, gives the base branch the drain of the others |
| MS0 to MS2 | switches | pMOS | 0.15u / 20u | 1 | l=20u for about 1.5 pA per finger when off at fast_hot |
| MS3, MS4, MS5 | switches | pMOS | 0.3u, 0.6u, 1.2u / 20u | 2, 4, 8 | 4 nA per finger as in MS2, so the top branches see the same switch drop |
| MIP0 to MIP5, MIPS | inverters | pMOS | 0.15u / 1u | 1 | l=1u for low static leakage |
| MIN0 to MIN5, MINS | inverters | nMOS | 0.15u / 1u | 1 | as above |
| MNT, MNK | cascode pair | nMOS | 0.3u / 10u | 1 | narrow and long for VGS at 3 nA, within the headroom at slow_cold |
| MNB, MNC | summing pair | nMOS | 1u / 20u | 1 | 20 um2 each for about 1 mV sigma |
| MPD | pMOS diode | pMOS | 2u / 20u | 4 | four unit-T fingers |
| MPX | resistor bias source | pMOS | 0.5u / 20u | 1 | fifth unit-T finger |
| MNR | resistor bias replica | nMOS | 8u / 2u | 8 | weak inversion up to 13 nA, and a low VGS that leaves MPX 0.16 V at fast_hot |
| MNF | filter resistor | nMOS | 3u / 2u | 3 | 3/8 of MNR, 41 Mohm at code 7 and tt |
| MPS | settle bypass | pMOS | 0.15u / 0.13u | 1 | minimum size, because its gate current loads `bp_diode` while it is on |
| C1 | filter capacitor | cap_cmim | 72u x 72u, m=10 | | 78 pF, 50 Hz with MNF at code 7 |

The switch length was chosen over a steering arrangement. Steering the off current into a dump node would leave no drain voltage across the off switch, but it burns the full 63 nA at every code. With l=20u the six off switches leak 40 pA at fast_hot, 4% of a unit.

## Results

All figures come from the schematic netlist with the kit's junction areas and no wire load. The benches take `bp_ref` from a w=5u l=10u pMOS diode on an ideal 5 nA sink, drive the code bits and `settle` from ideal sources at 0 or vdd, and load `bp_t` with 20 unit-T fingers (w=10u l=20u ng=20) whose drains sit at 0.45 V. Load current is the current of that load. Each deck carries the tt corner lines and was run at slow_cold and fast_hot with those four lines changed.

Deck `benches/blocks/tune_dac_sweep.sp` (operating points at all 64 codes):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Load current, code 0 | 11.87 nA | 11.89 nA | 12.89 nA |
| Load current, code 7 | 39.59 nA | 39.73 nA | 40.14 nA |
| Load current, code 63 | 262.9 nA | 262.7 nA | 266.4 nA |
| Ratio, code 63 to code 0 | 22.15 | 22.09 | 20.68 |
| Smallest step, and against the mean step | 3.94 nA, 0.99 | 3.95 nA, 0.99 | 3.86 nA, 0.96 |
| Step from code 31 to code 32 | 4.00 nA | 4.01 nA | 4.06 nA |
| Off-branch leakage at code 0, against one unit | 0.06% | below 0.04% | 4.0% (39.6 pA) |
| Drop across MNF over all codes | 0.44 to 0.51 mV | 0.24 to 0.33 mV | -0.20 to 0.82 mV |
| Load gate current at codes 0, 7, 63 | 3.6, 12.5, 66 pA | 2.6, 7.6, 36 pA | -2.5, 15.1, 124 pA |
| Supply current at code 7, reference and load excluded | 20.2 nA | 20.0 nA | 35.2 nA |

Off-branch leakage is the current into the summing node beyond what the base branch's switch delivers. At slow_cold it comes out slightly negative, because the switches' gate current is larger than their leakage there. The extra supply current at fast_hot is inverter leakage.

Code 0 is 7.4% high at fast_hot. The cascode leaves the drain of MNC 11 mV above that of MNB (73 mV against 62 mV), which gives 5.3% at a drain voltage of about 2 UT. The off branches add 1.6% and the load against the diode 1.1%, while the base branch comes out 0.8% low because the DAC's gate current on `bp_ref` (66 pA) is taken from the 5 nA reference. This is a smooth error that fades towards code 63, so it costs ratio but not monotonicity.

Deck `benches/blocks/tune_dac_settle.sp` (transient with 1 ns edges, `settle` high for both steps, then released):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Code 63 to 0, load within 0.5% of its settled value | 4.81 ms | 4.91 ms | 4.64 ms |
| Code 0 to 63, load within 0.5% | 0.54 ms | 0.71 ms | 0.52 ms |
| Change 0.1 ms after release, code 0 | -0.02% | -0.01% | 0.00% |
| Change 0.1 ms after release, code 63 | -0.10% | -0.05% | -0.20% |
| Change 5 ms after release, code 0 | -0.52% | -0.37% | +0.22% |
| Change 5 ms after release, code 63 | -0.67% | -0.36% | -1.15% |

The step down is slow because the capacitor discharges through the diode's own gm at 3 nA. The charge of MPS moves the load by 0.2% at most. The later change is the filter's DC drop returning once MPS no longer shorts it. It settles with the filter's time constant (10 ms at code 0, 0.5 ms at code 63), and at fast_hot and code 63 it ends 1.15% low, which is the 0.82 mV drop in the table above.

Deck `benches/blocks/tune_dac_filter.sp` (AC from `bp_diode` to `bp_t` and .noise of the load current, `settle` low):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Filter corner, code 0 | 15.8 Hz | 14.4 Hz | 25.9 Hz |
| Filter corner, code 7 | 49.8 Hz | 45.7 Hz | 61.8 Hz |
| Filter corner, code 63 | 305 Hz | 283 Hz | 337 Hz |
| MNF noise in the load current at 1 kHz, code 7 | 37.6 fA/rtHz | 35.7 fA/rtHz | 41.9 fA/rtHz |
| Load channel noise at 1 kHz, code 7 | 122 fA/rtHz | 121 fA/rtHz | 124 fA/rtHz |
| Ratio of the two | 0.31 | 0.29 | 0.34 |

MNF's noise falls below the load's own shot noise above about 330 Hz at code 7.

## Mismatch

The sweep deck was rerun with `mos_tt_mismatch`, `mos_ss_mismatch` and `mos_ff_mismatch` and `.option seed=1` to `seed=10` at each corner, 30 runs in all. The same seed gives the same draws at every corner, and the test load and reference diode take draws too.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Monotonic | 10 of 10 | 10 of 10 | 10 of 10 |
| Smallest step against the mean step | 0.72 | 0.69 | 0.76 |
| Smallest step from code 31 to code 32 | 2.92 nA | 2.81 nA | 3.11 nA |
| Ratio, code 63 to code 0 | 21.56 to 22.57 | 21.39 to 22.54 | 20.34 to 21.04 |
| Largest off-branch leakage against one unit | 0.06% | below 0.04% | 4.3% |
| Largest drop across MNF | 0.54 mV | 0.36 mV | 0.86 mV |

## Other runs

The sweep deck also ran at fast_hot with 1.08 V (ratio 20.92, monotonic, leakage 3.5% of a unit, largest drop 0.79 mV) and at slow_cold with 1.32 V (ratio 22.12, monotonic). The passive crossings and the settle and filter decks at the crossings were not run.

The planted fault in `tests/faults/dac_top_branch.patch` draws MU5 with 30 fingers. In a patched copy the sweep deck gives a step from code 31 to code 32 of -3.97 nA at tt, -3.96 nA at slow_cold and -4.03 nA at fast_hot, and reports the sweep as not monotonic.

## Open points

The drop across MNF scales with the gate current that the core really hangs on `bp_t`. If it exceeds the test load's, MNF gets more fingers, which lowers the drop in proportion, and C1 grows by the same factor to keep 50 Hz at code 7. C1 is already about 52,000 um2 of MIM.

Devices with l=20u exceed the kit's 10 um PCell length. A drawn version would put two l=10u devices in series, and the nMOS pairs would need their drain matching checked again.
