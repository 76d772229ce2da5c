# tune_dac

tune_dac turns the 6-bit code into the tuning line `bp_t`. Seven pMOS mirror branches on `bp_ref` give a base of 3 units and binary weights of 1 to 32 units, where one unit is the 1 nA of a w=1u l=10u pMOS at `bp_ref`. Each binary branch reaches the summing node through a series pMOS switch, which a small inverter turns on when its code bit is high. The summed (3 + code) nA goes into a cascoded nMOS mirror, which pulls the same current from a pMOS diode of six unit-T fingers (w=0.5u l=20u); the filter's bias adds a fifth of it, so each finger carries (3 + code)/5 nA. The diode gate `bp_diode` reaches `bp_t` through a low-pass filter, a pMOS resistor MPF in weak inversion and 78 pF of cap_cmim to vdd. A unit-T device on `bp_t` therefore carries (3 + code) x 0.2 nA, for example 2 nA at code 7.

The summing mirror is cascoded because the lv nMOS has a large output conductance in weak inversion. In our runs the output of a w=0.3u l=20u mirror at 3 nA rose by about 25% per volt of drain voltage at tt, and a plain mirror with its output at 0.5 V came out 8 to 20% high at 3 nA. MNT and MNK copy the drain voltage of the summing diode MNB onto its copy MNC. At 3 nA and fast_hot the nMOS VGS is only 62 mV for MNB and 71 mV for MNT, so MNT is made as narrow and long as the headroom at slow_cold allows (the summing node reaches 0.70 V there at code 63, which leaves MU5 0.36 V).

The filter resistor is set by the DAC current. MNX1 to MNX5, five copies of the summing diode MNB in series, sink (3 + code)/5 nA through MPB, a pMOS diode whose source sits at `bp_diode`. MPF shares MPB's gate and source, and with its drain at `bp_t` it works at a VDS near zero, where a weak-inversion channel conducts like a resistor of UT over its saturated current. With one finger against MPB's three, R is 3 UT / I(MPB), 39 Mohm at code 7. MPB and MPF sit in their own n-well tied to `bp_diode`, so their VSG carries no body effect; at slow_cold and code 0 `filter_gate` sits 0.48 V above vss, which leaves the sink ample headroom. R scales as 1/(3 + code) because the gate current on `bp_t` grows with the code: the 20 unit-T test load draws 15 pA at code 7 and 124 pA at code 63 at fast_hot, mostly channel tunnelling. A fixed resistor that drops less than 1 mV at code 63 would be 8 Mohm and would need about 400 pF for a 50 Hz corner. With R scaling as 1/(3 + code) the drop stays below 1 mV at every code with the test load, the corner is near 50 Hz at code 7 and it moves with the code, so it stays near one twentieth of the centre frequency.

The first cut used an nMOS resistor MNF, biased by a diode-connected copy MNR whose source sat at `bp_diode` and whose gate was fed by a fifth unit-T finger. That gate had to sit one nMOS VGS, with body effect, above `bp_diode`, which left the feeding finger only 0.16 V at fast_hot. The pMOS resistor hangs below `bp_diode` instead. A single narrow sink (w=0.2u l=20u) was tried for MNX first: the narrow-width shift of its threshold made it run 2 times high at tt and 4 times high at fast_hot, so the sink is built from MNB's own geometry. The dead operating points that the whole channel showed at slow_cold came from the .op's iteration limit and not from this filter (doc/design_notes.md).

While `settle` is high the small pMOS MPS shorts MPF, so `bp_t` follows a code change as fast as the diode can charge the capacitor. When `settle` falls MPS opens and nothing else changes.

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
| MPD | pMOS diode | pMOS | 3u / 20u | 6 | six unit-T fingers, (3 + code)/5 nA each |
| MPB | resistor bias diode | pMOS | 3u / 2u | 3 | own n-well on `bp_diode`; W/L of 1.5 keeps it deep in weak inversion |
| MNX1 to MNX5 | resistor bias sink | nMOS | 1u / 20u each, in series | 1 each | act as one w=1u l=100u copy of MNB: (3 + code)/5 nA |
| MPF | filter resistor | pMOS | 1u / 2u | 1 | one of MPB's three fingers, 39 Mohm at code 7 and tt; own n-well on `bp_diode` |
| MPS | settle bypass | pMOS | 0.15u / 0.13u | 1 | minimum size, because its gate current loads `bp_diode` while it is on |
| C1 | filter capacitor | cap_cmim | 72u x 72u, m=10 | | 78 pF, 52 Hz with MPF at code 7 |

The switch length was chosen over a steering arrangement. Steering the off current into a dump node would leave no drain voltage across the off switch, but it burns the full 63 nA at every code. With l=20u the six off switches leak 40 pA at fast_hot, 4% of a unit.

## Results

All figures come from the schematic netlist with the kit's junction areas and no wire load. The benches take `bp_ref` from a w=5u l=10u pMOS diode on an ideal 5 nA sink, drive the code bits and `settle` from ideal sources at 0 or vdd, and load `bp_t` with 20 unit-T fingers (w=10u l=20u ng=20) whose drains sit at 0.45 V. Load current is the current of that load. Each deck carries the tt corner lines and was run at slow_cold and fast_hot with those four lines changed.

Deck `benches/blocks/tune_dac_sweep.sp` (operating points at all 64 codes):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Load current, code 0 | 11.92 nA | 11.85 nA | 13.25 nA |
| Load current, code 7 | 39.65 nA | 39.50 nA | 40.49 nA |
| Load current, code 63 | 262.7 nA | 260.8 nA | 267.4 nA |
| Ratio, code 63 to code 0 | 22.04 | 22.01 | 20.19 |
| Smallest step, and against the mean step | 3.95 nA, 0.99 | 3.92 nA, 0.99 | 3.84 nA, 0.95 |
| Step from code 31 to code 32 | 4.00 nA | 3.98 nA | 4.07 nA |
| Off-branch leakage at code 0, against one unit | 0.06% | below 0.04% | 4.0% (39.6 pA) |
| Drop across MPF over all codes | 0.40 to 0.48 mV | 0.21 to 0.31 mV | -0.24 to 0.81 mV |
| Load gate current at codes 0, 7, 63 | 3.6, 12.5, 66 pA | 2.6, 7.6, 36 pA | -2.2, 15.3, 124 pA |
| Supply current at code 7, reference and load excluded | 22.2 nA | 21.9 nA | 37.3 nA |

Off-branch leakage is the current into the summing node beyond what the base branch's switch delivers. At slow_cold it comes out slightly negative, because the switches' gate current is larger than their leakage there. The extra supply current at fast_hot is inverter leakage.

Code 0 is 11% high at fast_hot. MNX, whose drain is not cascoded, adds about 3.5% of it through `bp_diode` (0.74 nA against 0.6 nA). The cascode leaves the drain of MNC 11 mV above that of MNB (73 mV against 62 mV), which gives about 5% at a drain voltage of about 2 UT. The off branches add 1.6% and the load against the diode 1.1%, while the base branch comes out 0.8% low because the DAC's gate current on `bp_ref` (66 pA) is taken from the 5 nA reference. This is a smooth error that fades towards code 63, so it costs ratio but not monotonicity.

Deck `benches/blocks/tune_dac_settle.sp` (transient with 1 ns edges, `settle` high for both steps, then released):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Code 63 to 0, load within 0.5% of its settled value | 4.00 ms | 4.11 ms | 3.78 ms |
| Code 0 to 63, load within 0.5% | 0.45 ms | 0.61 ms | 0.43 ms |
| Change 0.1 ms after release, code 0 | -0.02% | -0.01% | 0.00% |
| Change 0.1 ms after release, code 63 | -0.11% | -0.05% | -0.20% |
| Change 5 ms after release, code 0 | -0.51% | -0.37% | +0.24% |
| Change 5 ms after release, code 63 | -0.62% | -0.32% | -1.14% |

The step down is slow because the capacitor discharges through the diode's own gm at 3 nA. The charge of MPS moves the load by 0.2% at most. The later change is the filter's DC drop returning once MPS no longer shorts it. It settles with the filter's time constant (10 ms at code 0, 0.5 ms at code 63), and at fast_hot and code 63 it ends 1.14% low, which is the 0.81 mV drop in the table above.

Deck `benches/blocks/tune_dac_filter.sp` (AC from `bp_diode` to `bp_t` and .noise of the load current, `settle` low):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Filter corner, code 0 | 16.5 Hz | 15.7 Hz | 20.1 Hz |
| Filter corner, code 7 | 53.7 Hz | 50.7 Hz | 57.0 Hz |
| Filter corner, code 63 | 333 Hz | 315 Hz | 348 Hz |
| MPF noise in the load current at 1 kHz, code 7 | 53.3 fA/rtHz | 50.9 fA/rtHz | 56.0 fA/rtHz |
| Load channel noise at 1 kHz, code 7 | 122 fA/rtHz | 121 fA/rtHz | 124 fA/rtHz |
| Ratio of the two | 0.44 | 0.42 | 0.45 |

MPF's noise, filtered by its own 54 Hz corner, is below half the load's own channel noise at 1 kHz. The nMOS resistor of the first cut gave a ratio of 0.29 to 0.34 at the same corners; why the pMOS resistor gives more was not looked into.

All figures in the three tables above come from the decks as committed, run by hand with ngspice at the three corners (the four corner lines changed), on the netlist with MPF.

## Mismatch

With the first cut's nMOS filter (MNF), the sweep deck was rerun with `mos_tt_mismatch`, `mos_ss_mismatch` and `mos_ff_mismatch` and `.option seed=1` to `seed=10` at each corner, 30 runs in all. The same seed gives the same draws at every corner, and the test load and reference diode take draws too.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Monotonic | 10 of 10 | 10 of 10 | 10 of 10 |
| Smallest step against the mean step | 0.72 | 0.69 | 0.76 |
| Smallest step from code 31 to code 32 | 2.92 nA | 2.81 nA | 3.11 nA |
| Ratio, code 63 to code 0 | 21.56 to 22.57 | 21.39 to 22.54 | 20.34 to 21.04 |
| Largest off-branch leakage against one unit | 0.06% | below 0.04% | 4.3% |
| Largest drop across MNF (first cut) | 0.54 mV | 0.36 mV | 0.86 mV |

## Other runs

With the first cut's filter, the sweep deck also ran at fast_hot with 1.08 V (ratio 20.92, monotonic, leakage 3.5% of a unit, largest drop 0.79 mV) and at slow_cold with 1.32 V (ratio 22.12, monotonic). The passive crossings and the settle and filter decks at the crossings were not run.

The planted fault in `tests/faults/dac_top_branch.patch` draws MU5 with 30 fingers. In a patched copy the sweep deck gives a step from code 31 to code 32 of -3.97 nA at tt, -3.96 nA at slow_cold and -4.03 nA at fast_hot, and reports the sweep as not monotonic.

## Open points

The mismatch runs and the crossing runs above were made with the first cut's nMOS filter and were not repeated with MPF; the mirror branches, switches and summing pair that decide monotonicity did not change. The drop across MPF scales with the gate current that the core really hangs on `bp_t`, about ten times the test load's at fast_hot (doc/records/leakage_fast_hot.txt). MPF can get more fingers, with MPB in proportion, which lowers the drop in proportion, and C1 grows by the same factor to keep 50 Hz at code 7. C1 is already about 52,000 um2 of MIM.

Devices with l=20u exceed the kit's 10 um PCell length. A drawn version would put two l=10u devices in series, and the nMOS pairs would need their drain matching checked again.
