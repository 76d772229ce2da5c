# tune_dac

tune_dac turns the 6-bit code into the tuning line `bp_t` that M3, Ml and their replicas in the core hang on. Seven pMOS mirror branches on `bp_ref` give a base of 3 units and binary weights of 1 to 32 units, where one unit is the current of a w=1u l=10u pMOS at `bp_ref` (1 nA by design). Each binary branch reaches the summing node through a long series pMOS switch, which a small inverter turns on when its code bit is high. The summed (3 + code) units go into a cascoded nMOS mirror, and its copy pulls the same current out of the pMOS diode MPD, five unit-T fingers (w=0.5u l=20u). The filter's bias adds a quarter of it, so each finger of MPD carries (3 + code)/4 units, and so does every unit-T device on `bp_t`. At code 5, the code nearest to 1 kHz at tt, that is 2 nA per unit-T.

That scale places the tuning range. f0 goes as the unit-T current over U_T and the capacitances, and the DAC's current is a fixed ratio of the host's reference, so f0 falls about as 1/T, by about 20% from 0 C to 70 C, and the wcs capacitors take about 8% more. With (3 + code)/4 units, code 63 still reaches 5 kHz at 70 C with ss devices at 1.08 V and wcs capacitors, and code 0 stays under 500 Hz at 0 C with ff devices at 1.32 V and bcs capacitors (the rows tune_high_hot and tune_low_cold). The top end can't go much higher, because at slow_cold the extra current at code 63 takes M3 toward the edge of saturation and the gain at code 63 toward its 24.5 dB row (doc/design_notes.md, Tuning range).

The diode gate `bp_diode` reaches `bp_t` through a low-pass filter. Its resistor is three pMOS copies (MPF, MPF2, MPF3) in weak inversion at a VDS near zero, and its capacitor C1 is 17 units of cap_cmim to vdd (133 pF). The resistor's gate comes from MPB, a pMOS diode with the same source and three fingers of the same size, which carries (3 + code)/4 units from MNX1 to MNX4 (four copies of the summing diode in series). The three copies together therefore look like UT over MPB's current, about 13 Mohm at code 5, and R falls as 1/(3 + code). The filter keeps the noise of the bias chain out of M3, and its resistor is kept small so that the gate current of the core's devices on `bp_t` drops little across it.

While `settle` is high the small pMOS MPS shorts the resistor, so `bp_t` follows a code change as fast as MPD can charge C1. When `settle` falls MPS opens and `bp_t` moves only by the resistor's drop, which the code-step record below keeps within 5% of M3's final current.

## Ports

| Port | Direction | Use |
|---|---|---|
| bp_ref | in | unit gate from bias_mirror |
| code5 to code0 | in | code bits at 0 or vdd, code5 is the MSB |
| settle | in | logic level, high shorts the filter resistor |
| bp_t | out | tuning gate, (3 + code)/4 units per unit-T device |
| vdd, vss | supply | 1.08 to 1.32 V |

The port order of the subcircuit is `bp_ref code5 code4 code3 code2 code1 code0 settle bp_t vdd vss`.

## Devices

All devices are sg13_lv MOS with m=1, except C1. Junction areas are left to the kit's subcircuits. The reason for each size is beside the device in the schematic.

| Device | Role | W / L | Fingers |
|---|---|---|---|
| MUB, MU0 to MU5 | mirror branches | 3u, 1u to 32u / 10u | 3, 1 to 32 |
| MSB, MS0 to MS2 | switches | 0.15u / 20u | 1 |
| MS3, MS4, MS5 | switches | 0.3u, 0.6u, 1.2u / 20u | 2, 4, 8 |
| MIP0 to MIP5, MIPS, MIN0 to MIN5, MINS | inverters | 0.15u / 1u | 1 |
| MNT, MNK | cascode pair | 0.3u / 10u | 1 |
| MNB, MNC | summing pair | 1u / 20u | 1 |
| MPD | pMOS diode | 2.5u / 20u | 5 |
| MPB | resistor bias diode | 3u / 2u | 3 |
| MNX1 to MNX4 | resistor bias sink, in series | 1u / 20u | 1 each |
| MPF, MPF2, MPF3 | filter resistor | 1u / 2u | 1 each |
| MPS | settle bypass | 0.15u / 0.13u | 1 |
| C1 | filter capacitor | 72u x 72u, m=17 | 88,100 um2 |

Devices with l=20u exceed the kit's 10 um PCell length, so a drawn version would put two l=10u devices in series.

## Results

Every figure comes from the schematic netlists with the kit's junction areas and no wire load. The dac bench feeds tune_dac from bias_mirror on a 5 nA reference, drives the code bits through 1 kOhm and loads `bp_t` with 48 unit-T whose drains sit at 0.45 V. The records replace that load with M3 as drawn (two stacked w=18u l=20u ng=36, drain at 0.45 V) beside 21 unit-T for the rest of the core, and read I_tau as M3's current. No mismatch sample was run for these figures.

The sweep of all 64 codes is the dac bench's own, run at each corner by `python3 benches/records/dac.py crossings_dac` (doc/records/crossings_dac.txt) after `make netlist`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Load current at code 0 | 36.12 nA | 35.77 nA | 44.07 nA |
| Load current at code 5 | 96.09 nA | 95.25 nA | 110.0 nA |
| Load current at code 63 | 793.4 nA | 784.5 nA | 900.7 nA |
| Smallest step against the mean step | 0.994 (code 59) | 0.993 (code 59) | 0.961 (code 1) |
| Monotonic | yes | yes | yes |

At fast_hot code 0 is 22% above tt, while code 63 is only 14% above it. The off branches add 39 pA at code 0 there (3.5% of one unit, doc/records/dac_leakage_fast_hot.txt, `python3 benches/records/dac.py dac_leakage_fast_hot`), which is well inside the 10% that keeps the step from code 0 to code 1 monotonic.

The filter figures come from `python3 benches/records/dac.py dac_filter` (doc/records/dac_filter.txt). Noise is M3's current noise at code 5 over 100 Hz to 10 kHz. The ratio is that of the chain and resistor noise to M3's own channel noise, in rms, and the filter must keep it at or below 1.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| M3's channel noise | 12.7 pA | 12.5 pA | 13.5 pA |
| Chain noise with the filter shorted | 29.0 pA | 28.5 pA | 26.1 pA |
| Ratio with 133 pF | 0.899 | 0.879 | 0.835 |
| Capacitor for a ratio of 1 | 116 pF | 113 pF | 105 pF |
| Drop across the resistor, code 0, 5, 63 | 0.85, 0.79, 0.66 mV | 0.48, 0.44, 0.34 mV | 0.91, 1.32, 1.36 mV |
| Gate current on `bp_t`, code 0, 5, 63 | 26, 64, 405 pA | 16, 37, 216 pA | 35, 114, 874 pA |

Without the filter the bias chain would put about 2.3 times M3's own noise into its current. The drop and gate current give R = 12.4 Mohm at code 5 and tt, so the corner is near 97 Hz there with 133 pF.

The code steps come from `python3 benches/records/dac.py code_step` (doc/records/code_step.txt). The code changes with `settle` high, and `settle` falls after the 10 ms dwell. The error is M3's current at release against its operating point at the new code with `settle` low.

| Step | tt | slow_cold | fast_hot |
|---|---|---|---|
| 63 to 0 | 2.54% | 1.59% | 2.36% |
| 0 to 63 | 0.93% | 0.35% | 1.71% |
| 63 to 5, 0 to 5 | 2.04% | 1.21% | 2.98% |

The crossings of the specification's ranges come from `python3 benches/records/dac.py crossings_dac` (doc/records/crossings_dac.txt), which runs the dac bench's sweep and the code steps on a copy of the sign-off header.

| Case | Code 0 | Code 63 | Smallest step | Monotonic | Worst release error |
|---|---|---|---|---|---|
| ff, 1.08 V, 70 C, passives bcs | 42.57 nA | 878.4 nA | 0.969 | yes | 3.43% (63 to 0) |
| ss, 1.32 V, 0 C, passives wcs | 36.09 nA | 793.0 nA | 0.994 | yes | 1.52% (63 to 0) |
| tt, passives wcs | 36.12 nA | 793.4 nA | 0.994 | yes | 2.58% (63 to 0) |
| tt, passives bcs | 36.12 nA | 793.4 nA | 0.994 | yes | 2.52% (63 to 0) |
| tt, 70 C | 37.80 nA | 811.2 nA | 0.990 | yes | 2.29% (63 to 0) |
| ss, 1.08 V, 70 C, passives wcs | 36.52 nA | 793.2 nA | 0.993 | yes | 1.48% (63 to 0) |
| ff, 1.32 V, 0 C, passives bcs | 36.35 nA | 801.2 nA | 0.983 | yes | 3.18% (63 to 0) |

The planted fault in `tests/faults/dac_top_branch.patch` draws MU5 with 30 fingers. In the faults group of the sign-off run of .ci/run on a7832b2 the patched dac bench gives a smallest step of -0.81 to -1.47 mean steps at code 32 in all 10 samples at tt, and reports the sweep as not monotonic.

## Open points

The drop across the resistor reaches 1.32 to 1.36 mV at fast_hot at codes 5 and 63, above the 1 mV that the architecture's budget allows (peal4c architecture, Budgets). The release error, which that budget protects, stays at 3.5% or below. Meeting 1 mV as well needs R about 30% lower, and C1 would have to grow by about the same factor to hold the noise ratio. That is an estimate from the records and was not run.

C1 is 88,100 um2 of MIM, larger than the whole core's plan of about 20,000 um2. The chain noise that sets it comes mostly from bias_mirror (MP1, MN1, MP2 and MP0 at fast_hot), so a quieter mirror would shrink C1 first.

The records hold M3's drain at 0.45 V, while the core's out sits between 0.54 and 0.90 V. The gate-to-drain part of M3's gate current depends on that level, so the drop is still to be checked on the whole channel with the rebuilt core; that run was not made. The noise ratio was not run at the crossings or with mismatch. The dac bench's mismatch row is monotonic in all 10 samples at tt, with the smallest step at 0.56 to 0.95 of the mean step (the sign-off run of .ci/run on a7832b2).
