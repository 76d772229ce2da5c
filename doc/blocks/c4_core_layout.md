# c4_core layout

The core is drawn by one Magic Tcl script, layout/c4_core.tcl, from the kit's own generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim). The script reads the device list, sizes and nets from the schematic netlist build/netlist/c4_core.spice, so a change of size in the schematic reaches the layout without an edit. What the script holds is the placement: which devices share a row, in which order their fingers are interleaved, and how the capacitor units are spread over the array. `make layout` runs it in build/layout and writes c4_core.mag, c4_core.gds and Magic's own extraction c4_core.spice. It takes about 5 s.

Every MOS finger is its own generator instance with nf=1, so a device with ng=36 is drawn as 36 parallel fingers and LVS merges them. This keeps the terminals of every finger in the same place relative to its centre, which the wiring relies on.

## Floorplan

The block is 935 um wide and 824 um tall (`make layout`, magic.log). The transistors sit in 21 rows in the lower part, the capacitor array takes the top, and a bank of Metal4 risers runs up the right edge. The push-pull source and its divider made the block larger than the first release's 506 by 684 um; a compact redraw of this core is the next layout step (signoff/pending).

| Rows, bottom up | Kind | Contents |
|---|---|---|
| 1 | n | M1/M1R and M2/M2R, each in a tie ring; M2B, MIN, MON, MRS, MS2; MLSS/MLSSR |
| 2 | n | MRB, MRF |
| 3 | n | MLS (300 um long) |
| 4 | n | Rh's bias mirror MHN/MHM and its cascode MHNK/MHK |
| 5 | n | MLSR |
| 6 | p | MD/MDR in a tie ring; MDB, MIP, MOP, MRC, MRP |
| 7 to 10 | p | M3A with MPA and M3B with MPB in turn, 6 fingers of each a row |
| 11 to 13 | p | the last MPA and MPB fingers, then M3RA/M3RB, 8 or 9 fingers of each a row |
| 14, 15 | p | MLA/MLRA, then MLB/MLRB |
| 16 | p | M3BA/M3BB, MS, MHS |
| 17 | p | MHC, MHD1, MHD2, and Rh's segments MH1, MH2 |
| 18 | n | the Mr chain MR12 to MR1, then MF and MFR in their own wells |

An n row sits on the substrate with a P+ tie stripe along its bottom edge. A p row lies in one n-well at vdd with an N+ tie stripe along its top edge. Above each row runs a routing channel. Every terminal gets a Via1 pad and a Metal2 strap straight up into the channel, where each net has one Metal3 bus. The buses reach the risers at the right, which join a net's buses across channels, and every riser is labelled at its top end. The nine ports (in out ls bp_t bn_ls bp_r settle vdd vss) are made there, on Metal4. A net with exactly two terminals on neighbouring fingers (the links r1 to r11 of the Mr chain) is joined on Metal1 instead, and a finger is turned round where that lets it chain.

The wiring is shielded, because the first cut without shields lost 2 dB of gain (doc/design_notes.md). Each bus in a channel has a track of the row's supply on either side, each riser has a vss riser on either side, and each plate track in the array has a vss track on either side. The exceptions are g, the node between Ca and Cb, and out. Every femtofarad from g to ground weakens the attenuator's feedback, and ground on out costs gain as well, so these two get no shield of their own. They take the last places in each channel, each column gap and the riser bank, two empty tracks away from anything else and with one shield between them. The two rows that hold g (MS, and the Mr chain with MF) sit at the top, next to the array, so g's riser spans only two channels.

## Matching

M1, M2 and MD are interdigitated with their replicas in the order A B B A, so each pair shares one centroid. M3 is interdigitated with Mp, whose ratio f sets the cancellation, and the replica's M3R, which copies their sum, takes the three rows above them; so M3R no longer shares M3's centroid, which the release bench's random mismatch does not show. Ml and its replica are interleaved the same way as M1.

The capacitors are built from one unit, a cap_cmim of 18 um by 18 um, in an array of 15 columns and 15 lines with a ring of dummy units around it. Slots are handed out in pairs mirrored through the centre, so every group has its centroid at the centre of the array. The groups with a plate on g or out (CA, CL and CB) go first, into the centre columns; the others take the nearest pairs left. C2 (6.8 um by 6.8 um) differs from the unit and sits on its own beside the array. The map of the array is printed in build/layout/magic.log.

| Capacitor | Plates (top, bottom) | Units |
|---|---|---|
| C1 | in, x | 78 |
| CC | x, h | 61 |
| CB | x, g | 41 |
| CL | out, vss | 16 |
| CW | x, vss | 6 |
| CH | h, vdd | 6 |
| CA | out, g | 2 |
| CR | out_rep, vss | 2 |
| CRB | nb, vss | 2 |
| dummies | vss, vss | 11 inside, 64 in the ring |

Each unit's top plate reaches the tracks in the gap to its right on TopMetal1 and comes down through Metal5, its bottom plate on Metal5. The tracks run down on Metal4 into the top channel. Where a unit has the unit below it on the same net, the two plates are strapped straight across the gap instead (TopMetal1 for top plates, Metal5 for bottom plates), so only the lowest unit of each run reaches the track and the tracks stay short. The x track is the first in each gap, next to the units. out sits only on top plates, so it passes over the x track on TopMetal1 alone, far above. Note that the schematic puts the bottom plates of C1 on x and of CB on g, and a bottom plate carries about 4.7 fF to the substrate per unit in Magic's extraction.

## Substrate and well ties

The tie stripes of the rows, the rings around M1/M1R, M2/M2R and MD/MDR, and the own wells of MF and MFR are the ties of the block. M2's fingers are 32 um tall, so their ring is what keeps them within reach of a tie. MF and MFR each sit in their own n-well per finger, with an N+ tie ring strapped on Metal1 to the finger's source, so the wells are on x and x_rep as the schematic asks.

## Own checks

The specification asks for two of the kit's rules to be measured by a script of our own as well. layout/rules.py reads the GDS and the kit's layer table and prints two figures:

| Figure | Rule | Limit |
|---|---|---|
| lub_far_um2 | area of N+ outside a well that lies more than 20 um from a contacted substrate tie (LU.b) | 0 |
| wide_space_errors | spaces beside wide metal below 0.22 um on Metal1 (wider than 0.3 um), 0.24 um on Metal2 to 5 (wider than 0.39 um), 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 (wider than 5 um, run above 50 um), each over a parallel run above 1 um unless stated | 0 |

In the sign-off configuration it runs as the command bench `rules`, with `--netlist` pointing at the netlist that signoff extracted, and it refuses a netlist that does not hold the GDS's top cell. tests/test_layout_rules.py checks it on small layouts with known answers. The planted layout fault tests/faults/c4_core_no_tie.patch leaves out the tie ring around M2 and M2R. On that copy lub_far_um2 reads 110.8 um2 and the lub row fails.

Note that leaving out a whole row's tie stripe is not caught, because the rows are close enough that the stripes of the neighbouring rows still reach every N+ area (the MLS row was tried).

## Results

signoff/c4_core.toml is the block's own configuration of kind analog. Its `core` bench (benches/core.sp) drives c4_core alone. The bias lines come from kit diodes of the sizes used in tune_dac and bias_mirror at their code-7 currents (12 nA into bp_t, 1 nA into bn_ls and bp_r), bp_t carries the DAC's 133 pF filter capacitor, and in is fed through the microphone model and 10 kOhm as in the channel benches. settle is released at 5 ms, the transient runs to 3 s, and the .ac runs at the .op after a check that it agrees with the end of the transient.

`signoff run signoff/c4_core.toml` gives SIGNOFF PASS, with zero DRC errors, an LVS match and the figures below, all from the netlist extracted from the layout (the run of .ci/run on a clean clone of 872750e).

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| core.gain_db | 26.05 dB | 26.17 dB | 25.56 dB | 24.5 to 27.5 dB |
| core.op_held | 1 | 1 | 1 | 1 |
| core.f0_hz | 978 Hz | 995 Hz | 916 Hz | |
| core.q | 2.37 | 2.39 | 2.29 | |
| rules.lub_far_um2 | 0 | | | 0 |
| rules.wide_space_errors | 0 | | | 0 |
| c4_core.area_um2 | 771,200 um2 | | | |

The same bench on the schematic netlist without its wire estimates (a scratch run at tt, on an earlier revision) gave 25.90 dB, 1048 Hz and Q 2.38. The layout costs about 0.5 dB of gain and 6% of f0, mostly through the capacitance of g (290 fF in the extraction, 220 fF of it to vss and about 130 fF of that in the bottom plates of CB and CA) and of out (550 fF). A scratch run on the extracted netlist without g's capacitors gave 0.56 dB more than with them, and one without out's gave 0.28 dB more (both on an earlier revision of the layout and the schematic). Mismatch was not simulated in this configuration. signoff/peal4c.toml carries c4_core's layout key, so every bench of the channel simulates this extraction; its figures are in the README.

The layout picture doc/layout_c4_core.png was made with

```
make layout
python3 layout/png.py build/layout/c4_core.gds doc/layout_c4_core.png --width 700 --height 900
```

![c4_core layout](../layout_c4_core.png)
