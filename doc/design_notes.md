# Design notes

Each entry is a failure met on transistors, with its cause and the fix or the state it was left in. Figures come from `signoff sim` runs or from the records under doc/records, named where they matter. The sections "Levels and devices" and "Feedback and bias loops" are the first cut, whose core (M1 in moderate inversion on vss) was replaced; where they say "open", the section "The rebuilt core" and signoff/pending give the present state.

## Levels and devices

**Low thresholds squeeze the core's DC levels.** The lv nMOS carries 22 nA at a VGS of only 0.16 to 0.21 V, and a pMOS follower at 4.4 nA needs 0.18 to 0.29 V. With a weak-inversion M1, g = x - VSG(MF) came out below ground. M1 is therefore four long units (w=0.3u l=240u each), which puts x near 0.35 V at tt, and MF is four wide units (w=5u l=4u). The price is that M1 runs in moderate inversion (gm/I about 11 /V instead of 27 /V), which is covered in the next two notes.

**f0 does not scale with the tuning current.** With M1 in moderate inversion gm1 grows slower than I_tau_h, so f0 follows roughly the 0.75 power of the DAC current. At tt code 0 gives 366 Hz and code 63 gives 4.41 kHz (`signoff sim signoff/peal4c.toml tune --corner tt --samples 0`), so tune_high is missed. The fix is a weak-inversion M1 with its level raised another way (a source degeneration diode, which also widens the linear range, or a smaller code-7 share of the range). This is open.

**out rises with the code.** The plan expects the code terms of M1 and MF to cancel, which needs both in weak inversion. With M1 in moderate inversion out goes from 0.33 V at code 0 to 0.71 V at code 63 at tt (a scratch AC run of the channel). The same fix as above applies. Open.

**Narrow replicas did not copy their originals.** The first replicas were a quarter of the width (w=0.15u) and sat 24 to 50 mV away from x, because the threshold depends on width and length at these sizes. Every replica is now a copy of one unit of the device it stands for, with the same width and length, and repeated units or fingers make up the rest.

**The pMOS symbol has its source on top.** The first bias schematic labelled drain and source the other way round, which the netlist showed. Every schematic was checked against its netlist after that.

**nMOS diodes at 1 nA in w=1u l=10u sit at about 2.5 UT.** The bias lines came out 1.9 times high, and f0 was 1.8 kHz at code 7. The nMOS unit is now w=0.3u l=20u, which puts VGS above 4 UT.

**The two-device level shifter collapsed at fast_hot.** Two nMOS followers at 1 nA gave only 50 mV at ff and 70 C, so out sat at 0.16 V and M2 had no VDS. The shifter is now one dense follower (w=0.15u l=100u) at 4 nA. At slow_cold out still reaches 0.45 V at code 7, which leaves the test buffer its 0.1 V only just (see doc/records/headroom.txt).

## Feedback and bias loops

**A stacked cascode bias was built the wrong way round.** In a gate-tied stack the source-side device must be the weaker one to take the drop. Built the other way, M3 sat in triode and I_tau_h was half its value. Fixed in MCS and MCD.

**A0 was 56 dB.** M1's drain held only 0.15 V in moderate inversion and M2 was short. M2 is now l=20u and MB1 l=300u, which gave 74 dB (`signoff sim ... ac`). Later current changes left 59 dB at tt, 70 dB at slow_cold and 50 dB at fast_hot. The limit of 70 dB comes from the plan and is not a locked row. It is still open.

**A diode cannot bias MR at 10 pA.** An lv nMOS conducts about 0.3 nA per square at VGS = 0, so a diode carrying 10 to 100 pA sits near 1 UT and sets no resistance. MRB is now fifty segment copies held in saturation by the follower MRF. MRF itself had to be dense (l=200u), because at fast_hot a short follower left MRB only 8 mV.

**MR's resistance still falls at fast_hot and adds Q.** MR acts through the whole of out while CA acts through a = 0.07 of it, so its path cancels damping well above its own corner. At fast_hot MR is a few GOhm and Q reaches 3.0 at code 7 and about 6 at code 0. In the stab bench the code-0 case rings (ring_ratio 18.7 at fast_hot in the first run). A scratch run without MR gave Q 2.2 at fast_hot, which confirms the cause. A smaller bias fixed fast_hot but lost the slow_cold operating point. This is open and is the same case as the second review's MR-corner case.

**The channel oscillates at fast_hot at the lowest codes.** The own ac_low row (code 1) found the .op at fast_hot 300 mV away from the end of the released transient. A scratch transient at fast_hot and code 1 shows why: out swings between 0.07 and 0.97 V with a period of about 0.6 s, and nb, g and ls swing with it, so the DC loop through Mls and Mr, with Mr's own bias loop riding on ls, does not settle. Code 0 oscillates too, codes 3, 7 and 12 settle. A scratch run with CRB ten times larger (1.8 pF) made code 0 worse, and one with CRB four times smaller still oscillated, so the pole of Mr's bias loop alone is not the cause. This is the second review's Mr-corner case in its worst form and stays open with the stability row.

**Gate tunnelling into g is amplified at release.** MF's gate-source and gate-drain overlap currents put about 0.3 pA into g at tt. Across MR's tens of GOhm that holds g 10 to 26 mV off ls, where the replica has no such drop. When settle falls, CB / CA multiplies the difference into out, which jumps 110 to 280 mV in the channel bench. Narrowing MF to 5 um cut the current but doubled the input noise (62 uV), so it was undone. Open.

**The bias mirror could rest at zero.** A cascode gate taken from bn_ls made a loop with a zero-current state, and the slow_cold operating point found it. The cascode of MP1 is gone, and the nMOS cascodes take their gate from two stacked unit diodes on the reference, so every line is fed from iref.

**The .op found dead states at slow_cold.** With ngspice's default of 100 Newton iterations, the operating point at slow_cold failed, and the pseudo-transient fallback stopped in a state with the bias lines off, bp_t near vdd and nodes below ground, which broke every .ac and .noise there (op_held 0, 531 mV off the released transient at code 7). A diagnostic run showed that KCL did not hold in that state, so it was a convergence failure and not a second solution. `itl1=1000` in the [spice] options lets Newton converge at codes 0 to 18, where the .op then agrees with the transient within 0.16 mV at code 7 (`signoff sim signoff/peal4c.toml ac --corner slow_cold --samples 0`). Nodesets on the bias lines, gmin and pivot settings and longer pseudo-transients did not help at the higher codes.

**Which slow_cold codes fall back depends on the deck, not only on the circuit.** With the three-copy filter the tune bench at slow_cold fell back at code 1 and at 21 codes from 29 up (`signoff sim signoff/peal4c.toml tune --corner slow_cold --samples 0`). On the netlists before the filter change it fell back at 19 codes from 29 up, and code 1 was fine. The bench's own deck, run by hand with only its code list cut to 0, 1 and 2, fell back at code 0 instead, every time, and a deck with code 1 alone converged. So a fallback at one low code there says that Newton is marginal in the whole channel at slow_cold, and a small change anywhere moves it. The tune bench still fails such a code, which is what it must do.

**The core runs out of headroom at high codes at slow_cold.** Above about code 19 at slow_cold no .op converges, and the released transient shows why: x, which is M1's VGS, climbs to 0.65 V at code 24 and 0.96 V at code 63, where Ml keeps only 0.12 V and the cascode bias source M3CB only 60 mV. M1 (four w=0.3u l=240u units) is in strong inversion at 22 times the code-7 current. The tune bench therefore fails at slow_cold, naming the dead codes, and the stab bench finds no centre frequency at code 63 there. The fix is the weak-inversion M1 of the note on f0 scaling, with THD recovered by the capacitor ratios as the second review proposes. Open.

**The DC loop through Mls and Mr lets go at slow_cold and code 24.** A scratch transient of the channel at slow_cold and code 24, released from settle at 5 ms, starts near the replica's levels (x 0.63 V, out 0.66 V, ls 0.29 V at 20 ms) and then drifts for about a second to x 0.64 V, out 0.31 V and ls 20 mV, where it stays until 6 s. The ls sink is then in triode, and g sits far enough above ls that the eight Mr segments saturate, so Mr no longer closes the DC loop. The bias loop of Mr (MRP, MRB, MRF, MRS) sits low with it (nb 0.39 V, vr 0.10 V). A scratch run that widened M2 tenfold (and MB2 with it) changed nothing at slow_cold and lowered f_high at tt from 4.45 to 3.87 kHz, so it was dropped. The same run with a larger time step ended at 3 s in a different state (out 0.73 V), so the high-code behaviour at slow_cold needs a longer and more careful look before the core is changed.

**Why M1 cannot simply be made shorter.** A scratch DC sweep of one M1 unit (w=0.3u, VDS 0.4 V) at the currents of code 7 (8.4 nA) and code 63 (55 nA) shows the squeeze. With l=240u, VGS at code 63 is 0.67 V at tt and 0.69 V at slow_cold, VDSsat is 0.40 to 0.48 V, and gm/I falls from 9.2 /V at code 7 to 3.5 /V at code 63. M1's drain sits near 0.2 to 0.35 V, so at the high codes M1 enters triode and x climbs until the stack runs out of supply at 1.08 V. With l=30u the code-63 VDSsat drops to 0.18 to 0.22 V and gm/I to code 63 keeps 10 /V, but x at code 7 falls to 0.22 V at tt and 0.14 V at fast_hot, which leaves g = x - VSG(Mf) at or below the 0.1 V that the ls sink needs. A source diode under M1 would restore the level but costs the same headroom at code 63 (the two units' VGS from the sweep add up to 0.88 V at slow_cold for l=60u over an l=30u diode) and, by the same figures, gives a gm/I of only 8.5 /V at code 7. This combination was estimated from the sweep and not simulated in the core. The level chain x, g, ls, out therefore has to change together with M1 (for example a lower VSG for Mf, or ls and out taken from a different reference), which is the next redesign of the core.

**The first filter bias of tune_dac had little headroom.** The nMOS filter resistor needed its gate one nMOS VGS with body effect above bp_diode, which left its feeding finger 0.16 V at fast_hot. It was replaced by a pMOS resistor in its own n-well below bp_diode (doc/blocks/tune_dac.md). Its bias sink was first one narrow device (w=0.2u l=20u) as a fifth of the summing diode's W/L, and it ran 2 times high at tt and 4 times high at fast_hot because of the narrow-width threshold shift. Five copies of the summing diode in series now set it within 3% at tt and slow_cold and 23% at fast_hot.

**The test buffer's current fell by a fifth when the reference diode was split into fingers.** MN6's ratio in the buffer bias had been set against a bn_ls line that ran 1.13 to 1.30 nA, because the single 5 um finger of MP0 did not match MP1's 1 um unit. With MP0 in five 1 um fingers bn_ls carries 1.00 nA at every corner, so MN6 gives 37 to 44 nA and test_buf's M7 1.2 to 1.4 uA instead of about 1.5 uA. We kept the sizes, because the lower current leaves M7 more headroom at slow_cold (0.215 V above vdss with ls at 0.40 V, doc/records/testbuf_headroom.txt) and both testmode rows hold with a wide margin.

**The new M3 moved I_tau after release.** The core's M3 became two stacked pMOS of w=18u l=20u ng=36, about 720 um2 of gate on bp_t. Its gate current flows through the filter resistor, and with one MPF the drop reached 2.4 mV at tt and code 0 and 3.9 mV at fast_hot and code 63. MPS shorts that drop while settle is high, so it only appears after release. After the 63 to 0 step M3's current at release was 7.5% above its final value at tt and 5.5% above it at fast_hot (`python3 benches/records/dac.py code_step`). Two MPF copies brought the corners within 3.9% but left 4.96% at ff, 1.08 V and 70 C. The resistor is now three copies of MPF, R = UT / I(MPB), and C1 grew from 10 to 17 units to hold the chain noise below M3's own shot noise. The worst release error is now 3.5% over the corners and crossings, and the drop at fast_hot is 1.4 mV, still above the 1 mV budget (doc/blocks/tune_dac.md).

**One wide MPF lost the slow_cold operating point at code 10.** MPF drawn as a single w=2u ng=2 device made Newton, gmin and source stepping all fail at slow_cold and code 10 in the dac bench, and the pseudo-transient ended with 1.6 pA in the load. Separate w=1u copies (two, and now three) converge at all 64 codes at the three corners and the four crossings. We did not find out why the single device fails. The copies match MPB's fingers anyway, so they were kept.

## The rebuilt core

These came up while the core moved to M1 on the raised source Md. Figures name the record or bench that made them; all are on the schematic unless a line says otherwise.

**The bias mirror's narrow devices did not copy their units.** MP0, MP2, MN2 and MN2C were single wide fingers against 1 um or 0.3 um units, and the narrow-width threshold shift put the bp_ref branch at 4.64, 7.75 and 3.39 nA at tt, slow_cold and fast_hot instead of 5 nA. Each is now five fingers of the unit width, which gives 5.00 nA at tt and 5.55 nA at fast_hot.

**The default gmin hid the slow_cold operating point.** With ngspice's 1 pS gmin the .op at slow_cold fell back to a pseudo-transient state with the bias lines off. At gmin = 1e-15 Newton converges and agrees with the released transient, so the sign-off options carry it. Later the tune bench still fell back at a few codes, which moved with small deck changes. The log named a singular PSP noise node of a DAC device that carries almost no current, so every node now gets a 1e14 Ohm shunt (10 fS, below 0.02% of Mr's conductance). On the extracted core the .op after the ac bench's transient then failed gmin and source stepping at code 0, and a stepping limit of 1000 iterations (itl2) fixed it. tune still fell back at one to a dozen codes on the extracted core, with KLU or without, as long as every code started from a reset. It now sets each code by alter with no reset, so every .op starts from the previous code's solution, and it solved all 64 codes in a scratch run at tt (KLU with the same loop still failed at code 0).

**The tune bench spent most of its time in failed Newton runs.** Every code of every sample in `signoff sim signoff/peal4c.toml tune` at the three corners logged gmin stepping, so Newton used all 1000 iterations of itl1 first and never converged, and one run of the 64 codes took about 3.3 minutes. The bench now sets noopiter, which starts at gmin stepping; a scratch copy of a tt run (codes 0 to 7) gave the same responses to within 4e-9 in 60% of the time.

**One long M3 did not track the DAC.** A single l = 40u M3 ran 0.75 to 1.6 times its intended ratio to the l = 20u DAC diode over the corners, because its threshold and DIBL differ from the unit's. M3 and Ml are now stacks of two l = 20u devices built from the DAC's own unit-T fingers.

**A quarter-current replica missed by Mls's gate current.** Mls (0.15u x 300u) draws about 0.7 nA of gate current from out at fast_hot and code 0 (a scratch .op printing its igs and igd), and the same absolute current in a quarter-size replica moved out_rep by tens of mV. The replica now runs at full current, which costs close to half of the core's own current.

**Mr's bias diode sat in triode at fast_hot.** MRB as a diode needs a negative VGS of 0.1 V at fast_hot, so its drain sat 2 mV above its source and Mr came out near 5 GOhm. A follower MRF now drives the gates from nb. At l = 20u its VGS at fast_hot was only 2 U_T and MRB still had 12 mV; at l = 200u MRF has 4.8 U_T, MRB 35 mV, and Mr is 11 to 16.3 GOhm over the corners and codes, 1.48 times (`python3 benches/records/records.py mr_resistance`).

**Mr's own gate current pulled g off ls.** With twelve segments of 0.15u x 20u, channel-to-gate tunnelling at fast_hot took about 4.7 pA out of the chain, and g sat 24 mV below ls at code 0, the same as 1.7 pA of net leakage against a bound of 1.05 pA. Segments of 0.15u x 5u (and MRB's fingers with them) cut this to 3.6 mV and 0.33 pA (`records.py leakage_fast_hot`).

**The gain fell by the C4's own loss factor.** Equation (1) of "A Five-Transistor Bandpass Filter Element" gives a peak gain of C1 / C2 times 1 / (1 + x^2 (C_O / C2 - 1)), where the attenuator's series capacitance counts in C2, so C1 / C2eff alone overstates the gain. C1 is 52 units (25.4 pF), which gives 25.6 to 25.9 dB at code 7 on the schematic (ac bench).

**Mf's flicker noise was three quarters of the output noise.** With Mf at w = 2u, l = 1u (8 um2 of gate) its flicker noise gave 74% of the output noise power at fast_hot and 36.5 uV at the input. Four times the gate area at the same W/L keeps g's level and gives 27.4 uV (`records.py noise_contributions`). Halving a instead, with I_tau_l doubled to keep f0, lowered THD to 2.74% but raised the noise to 39.8 uV (`python3 benches/records/thd_variants.py tt`, on the schematic).

**f0 at code 7 moved with the DAC filter.** CL had to grow to 16 units for the 7.5 pF floor, which put f0 at 930 Hz, so M3 and Ml went to 40 and 10 fingers. The three-copy filter resistor then raised the DAC's current at every code by about 9%, and f0 reached 1.11 kHz. With 36 and 9 fingers again f0 is 1006 Hz at tt.

**M2 had 21 mV at ff, 1.08 V and 70 C.** M1 kept about 57 mV while M2 had 21 to 26 mV at code 0 at the fast corners. M2B at W/L 0.4 instead of 0.25 lowers vc2 by about 15 mV, which moves that room to M2. The least margin at the twelve points is now 32 mV (`records.py headroom`).

**THD is 2.8 to 3.3%.** M1 on its diode source and Mf through the attenuator are both exponential, and at 10 mVpp in at f0 their currents swing by about 16% and 22%. Their second harmonics add at out. Raising I_tau_h, lowering I_tau_l, doubling CW or narrowing M1 moved THD by at most 0.16% (`thd_variants.py`). Halving a helps most, at the noise cost above. A stronger degeneration of M1 needs another diode's VSG in the level chain, which has no room left. The thd row stays open with these runs.

**Mr rectifies the tone.** Mr's segments near ls see ls swing by about three U_T at 10 mVpp in, and a weak-inversion channel with a fixed gate conducts more in one direction than the other. g stays put and out rises 43 to 51 mV at 10 mVpp and 96 to 198 mV at 30 mVpp (`records.py rectification`). With the tone running through a release, the channel bench saw this as a 45 mV release shift, so releases are now judged in silence, and the rectification record carries the tone's own effect.

**The release shift missed 20 mV in one mismatch sample.** The release bench with 10 samples at tt (`signoff sim signoff/peal4c.toml release --corner tt`, extracted core) gave -21.5 mV at code 63 in sample 7. After release out settles where the core's own DC loop puts it, g_req + VGS(MLS) less Mr's drop, while the hold put it at out_rep, the same sum over the replica's devices, so the shift is a static difference, and two operating points (settle high, settle low) give it. Printing the level shifter of each seed showed the cause: the kit's mismatch model gives every device a width error of 4 nm (one sigma) whatever its length, which is 2.7% of MLS's 0.15u, and MLS runs in strong inversion, where VGS moves by about 0.146 V per unit of ln I, so MLS against MLSR alone spreads by about 4 mV. A systematic drop across Mr from leakage into g comes on top, mostly from MS, whose gate overlap and drain junction put about 1.4 pA into g at fast_hot while it is off. Operating points over 24 seeds at tt (`python3 benches/records/release_variants.py`) tried these: MLSS and MLSSR at four times the area (no change in spread, and slow_cold code 63 lost its headroom); MLS and MLSR as two series pairs in parallel (less spread, but four times the gate current on out cost 2.4 dB at fast_hot, code 0); MLS and MLSR as ten series segments (less spread, but a stack's VGS differs from the single device's by -37 to +40 mV over the corners, depending on the segment length); MS at 0.15u (smaller drop, but g then sits 7 mV below ls at fast_hot, code 0, and the gain there fell from 24.75 to 24.54 dB on the extracted core); a copy of Mr from a new g_rep to ls_rep, with MS on g_rep (spread halved). The last one put a 13 GOhm resistor inside the replica's own loop, and the release bench's transients then failed with a too-small time step in 7 of 10 samples, out falling by 0.7 V at code 0 (`signoff sim signoff/peal4c.toml release --corner tt` on a scratch netlist). The fix is MS2, an nMOS that ties ls to ls_rep while settle is high. MLS and MLSR then drive one node, so out_rep, which sets the held out, carries half of their mismatch, the half that the core's own level also moves by at release, and no resistor enters the replica's loop. The release row now gives -9.7 to +3.3 mV over the 10 samples (same command, extracted core).

**d_cosim's Icarus run serves one analysis.** The channel bench first ran its .ac for f0 in the same deck as the transient, and Icarus reported that the VVP run had been used and could not be reused, so the controller stopped. The .ac now runs in a first deck (benches/channel_ac.sp) of the same command bench with the same header, which keeps the corner and mismatch sample. ngspice lower-cases the VVP path inside the model line, so the command links the compiled file into the run folder and the model names it plainly.

**d_cosim cannot step back.** After MS2 was added, the channel bench at slow_cold stopped with the Icarus shim's 'time reversal' error at the reset edge (150 us): Icarus had already run to 150.015 us when ngspice cut its time step back to 150.0142 us, while the analog side was still powering up. Reset edges of 1 us instead of 20 ns ran clean at slow_cold in a scratch copy of that run, and the bench now uses them; the controller's outputs keep their 10 ns edges. The channel bench then ran clean at the three corners in .ci/run. Another change of the netlist may bring the error back at some other step; the bench fails on it, as it must.

**Power-up takes about 12 ms at slow_cold.** The bp_t filter's 133 pF charges in about 5 ms after the supply comes up, and the replica then rings for a few ms, because MS puts g's 13.7 pF on ls_rep, which only a 6 nA sink can pull down. A release 10 ms after reset moved out by 216 mV. The host waits 20 ms after power-up before the first release; code changes keep the 10 ms dwell.

## Push-pull source and filtered well

The second release cancels M1's second harmonic with a pMOS source Mp on out, whose gate h follows x through the divider CC/CH and takes its DC from bp_t through Rh, lowers a to 0.045 against Mf's share, and puts the wells of MD, MDR and MDB on a node wd filtered from vdd. Figures are on the extracted core unless a line says otherwise.

**Mp's slope from its gate is 0.66, not 0.82.** The plan sized the divider with Mf's kappa_p of 0.82, which puts c near 0.5. A stack of unit-T fingers driven on both gates gives 0.648 to 0.674 over the corners in single-device sweeps, and the same with its well on its source. Cancellation needs f (kappa_pp c)^2 = kappa_eff^2 with kappa_eff = 0.42, so f must be at least 0.5 for c to stay below 0.9. Mp carries about half of M1's current (f = 0.52), and the divider is 61 units over 6 (c = 0.88), which is most of the new MIM.

**h's corner cost 3 dB of gain.** The first cut gave 22.3 dB and Q 1.84 at tt. h led x by 7 degrees at f0, because Rh was only 40 MOhm at tt and code 7, and the part of Mp's current in quadrature with x lowers gain and Q. Rh four times larger gave Q 2.28 and 24.9 dB (schematic, tt), but Rh is capped by the leakage bound on h, so h's corner sits at about f0 / 12, Rh's bias tracks the code so that the loss is the same at every code and corner (next paragraph), and C1 grew from 52 to 78 units to win the gain back.

**h's resistor ran low at fast_hot because its bias mirror did.** Rh (pMOS segments from bp_t to h) takes its gate from a diode stack that an nMOS mirror feeds with one DAC unit, so Rh should track the code current. At fast_hot and code 0 the mirror's output MHM sank 1.06 nA against MHC's 0.69 nA. The operating point showed why: the narrow diode MHN (w=0.15u l=40u) has a threshold of only 39 mV there and sat at VGS = VDS = 42 mV, which is 1.4 U_T, so it carried only about 0.76 of its saturated current, while MHM at 0.95 V was saturated (gate and junction currents at hn and hg were under 2 pA). Rh times the unit current over U_T then spanned 4.7 to 20 over codes and corners. MHN and MHM are now w=0.3u l=200u, and a diode MHNK over MHN drives a cascode MHK that holds MHM's drain at hn, so both see the same VDS. MHD2 is built from the segments' own 0.5u fingers, to cancel the narrow-width shift, at W/L 2, to stay in weak inversion at code 63. Rh times I over U_T now spans 3.8 to 4.7 (the rh_tracking record, schematic).

**Wide segments leak into h.** With Rh held near 5 U_T / I, four wide segments put their drain junctions on the chain, and at fast_hot, code 0 h sat 2.9 mV off bp_t, which moves Mp's current by 6.7% (bound 5%). Two segments of W/L 1 give the same Rh with a quarter of the junction width.

**A bootstrapped return for Rh did not raise the gain.** Returning Rh to a second divider from x (30 units to h2, 3 to vdd, h2 held from bp_t by half the resistor) cut h's phase lead at f0 from 4.5 to 1.7 degrees at fast_hot, code 0, but the gain fell by 0.37 dB there and by 0.35 to 0.37 dB at tt, codes 0 and 7 (schematic, whole channel, .ac after .op). The second divider loads x and raised |h / x| from 0.889 to 0.915, and the phase was not what held the gain down. The gain rows were met instead by C1 at 78 units with the currents raised by 25 / 21, which brings f0 back near 1 kHz.

**M2 lost its room at ff, 1.08 V, 70 C when I_tau_l grew.** With Ml at 19 fingers and Mf still at W/L 3.2, Mf's VSG rose, g, ls and out fell by 15 to 20 mV against the first release, and M2 kept only 10 mV at code 0 there (headroom record on the schematic). Mf at W/L 4.2 (four fingers of 2.625u x 2.5u) brings its density back to the first release's, and M2B at W/L 0.5 instead of 0.4 lowers vc2, which moves a few mV from M1 to M2. The headroom record then gives M2 30 mV at ff, 1.08 V, 70 C, code 0, but M1 keeps only 27 to 30 mV at code 63 at tt, fast_hot and ff, 1.08 V, 70 C, because M2 carries 25 / 21 of its old current at the same width, so d1 sits lower. The next paragraph has the fix.

**M1's room shrank with the code.** The sum of M1's and M2's margins is out - s, which is VGS(M1) + VGS(MLS) - VSG(MF) and does not depend on M2B or MDB, and it was about 80 mV at ff, 1.08 V, 70 C at codes 0 and 63 alike. Only the split moved. The operating points (schematic, headroom deck) showed two causes. M1 carries 161 nA at code 63 and tt, 186 nA per square, so it is in moderate inversion there (gm/I 27 /V against 32 at code 0), and PSP's VDSsat rises by 5 to 6 mV. At ff and 70 C the W/L 0.5 diode M2B ran at code 0 with VGS = VDS = 31 mV, about 1 U_T, so its drain term cut its current by a third and its VGS, and with it d1, sat 15 mV higher than at code 63, where it is saturated. M1's VDS therefore fell by 17 mV from code 0 to code 63 at ff, 1.08 V, 70 C. M2B is now 1u x 8u (W/L 0.125, the same gate area), which puts it in moderate inversion at code 63, so vc2 rises with the code at least as fast as M1's VDSsat, and at ff, 70 C, code 0 its VGS is 1.9 U_T. The denser diode lifts vc2 at every code, and MDB at three of MD's 3.45u fingers (10.35u instead of one) takes that back as a fixed offset. The headroom record now gives at least 34 mV everywhere (M1 at ff, 1.08 V, 70 C, code 63, 34.2 mV; M2 37.4 mV at code 0 there). A wider M1 with MD narrowed to keep x does not help: twice the width with half of MD left M1 at 6 to 30 mV (schematic, headroom deck), because it lowers VGS(M1) by about 20 mV, and with it out - s, at every code, while M1's VDSsat at code 63 fell by only a few mV. M1 and MD keep their sizes, so kappa_eff is unchanged: 0.42 at code 0 and 0.416 at code 7 at all three corners, changing by 0.7% over a 15% current swing at code 7 (M1 on MD alone, drain held, DC sweep). At code 63 it is 0.36 and changes by 5% over the same swing, so the push-pull cancellation is weaker at the top code, where no THD row is taken.

**Raising the currents for tune_high cost a release.** After the gain fixes f0 at tt and code 7 sat at 944 Hz, and two mismatch samples of the tune bench at slow_cold gave 5.23 and 5.31 kHz at code 63 against the 5 kHz row. M3, Mp, M3R, M3BA/BB and Ml raised by 27 / 25, with M1, MD and MDB widened alike, put f0 at 1.02 kHz and the worst of 10 samples at slow_cold at 5.52 kHz, but in the run of .ci/run on that core (ebec6c1) main_corners failed at slow_cold: the release to code 0 with test mode on moved out by -21.6 mV, against -19.6 mV before (next paragraph). The currents are back at the earlier sizes; tune_high's figures are in the README.

**Ms could not hold g through a code step at slow_cold.** The first run of .ci/run on the push-pull core (ebec6c1) failed main_corners at slow_cold: the channel bench's release to code 0 with test mode on moved out by -21.6 mV, against 20 mV. Out was still falling when settle was cleared, and a schematic transient of the same 63-to-0 step under settle showed why: x falls by 180 mV, Cb (41 units, b = 0.94) drags g down with it, and Ms, a pMOS whose VSG is only ls_rep's 0.3 V with its gate at vss, charged g's 21 pF back at about 150 pA, so g was still 7 mV under ls_rep after the 10 ms dwell. Three fixes were tried and none is kept. An nMOS MSN beside Ms with its gate on settle held g within 0.1 mV after 10 ms, but at 0.15u x 40u its channel charge, dumped onto g when settle fell, moved out by +18.5 to +25.5 mV at code 0 in the release bench (tt, 10 samples, extracted core), and at 0.15u x 20u its gate, at 1.07 V at fast_hot, tunnelled 3.8 nA into g and ls_rep, so the held out sat 100 mV below where the core settles. With its gate taken from out_rep instead, the gate current fell to 62 pA, but its off-state tunnelling (0.3 to 0.7 pA out of g) moved the channel's releases at fast_hot by +13 to +25 mV. Ms in an n-well of its own on ls_rep restored g within 0.1 mV in a schematic transient at slow_cold, but on the extracted core the hold and release benches' transients stopped with a time step too small (node iref) at tt. With the earlier currents the release to code 0 at slow_cold moves out by -19.6 mV in the channel bench (extracted core), inside the 20 mV bound by 0.4 mV; the hold of g by Ms through a code step stays open in signoff/pending.

**The DC loop returned out too slowly after a tone.** With the earlier currents the hold bench at tt, code 0 found out 20.1 mV from its quiet level 100 ms after the 30 mVpp tone (limit 20 mV, `signoff sim signoff/peal4c.toml hold --corner tt --at hold_code=0`), against 13.2 mV in the first release: Mr rectifies the tone by up to 195 mV, and the loop that returns it through Mr and Ca is slower now that a is 0.045 and Cb 41 units. MRP and MRC at l = 34u instead of 40u raise Mr's bias by about 17% (Mr 9.6 GOhm at fast_hot, code 0), which left Mr and Ms at 4.7% of omega0 Ca there (bound 5%) with the schematic's old wire estimates. With the wire loads of this core's extraction in the schematic (x 2.32 pF, g 0.49 pF, out 0.71 pF, s 0.35 pF) f0 at fast_hot, code 0 falls from 368 to 339 Hz, and the same conductance is 5.1% (leakage record), over the bound; the rows that the bound protects (q_low_code 2.24 and stability at fast_hot) are met, and the bound stays open in signoff/pending.

**A0 at 0.02 Hz is set by leakage-level conductances.** The ac bench's a0_db at code 7 fell from 56.4 to 44.9 dB at tt with the push-pull core, and rose at fast_hot. Mp does not explain it: with Rh shorted in a scratch copy (h on bp_t, so Mp adds output conductance but no transconductance) a0 moved by only 0.4 dB at tt and 1.3 dB at fast_hot (schematic, static .op and .ac at 0.02 Hz), and a hand estimate from the .op's gm (379 nS) and output conductance (0.38 nS, Mp's stack 0.045 nS of it) gives 60 dB. The measured output conductance at 0.02 Hz (x held, current into out) is 0.66 nS at tt and 1.72 nS at fast_hot, because out moves h, bp_t, vc2 and out_rep by 2e-5 to 1e-3 V per volt there, through gate and junction currents into those high-impedance nodes. The same extracted netlist gives 55.4 dB at tt and 47.1 dB at fast_hot in a static deck and 44.9 and 55.0 dB in the ac bench, whose .op follows a 3 s transient. The figure therefore says little about the loop gain at f0; the gain rows carry it, and it stays open.

**Mf's gate leakage moved the release at code 63.** With Mf at 26 um2 the release bench at tt moved out by -18.5 to -20.5 mV at code 63 (two mismatch samples, extracted core; limit 20 mV). A transient at code 63 (schematic) showed g unmoved after release and ls settling 15 mV below it: Mf's gate current flows through Mr, and the replica, whose MFR has its gate on ls_rep, has no such drop. In a transient of that release on the schematic without mismatch, Mf at 13 um2 (W/L kept at 4.2) moved out by -11.4 mV, against -13.6 mV at 17 um2 and -18.0 mV at 26 um2, and the input noise at fast_hot stayed at 26.4 uV (schematic).

**Linearising M1 alone leaves Md's curvature.** In the THD split, M1 replaced by a linear transconductor with Md left as it is gave 2.23%, and its phasor did not add with Mf's share to the as-built figure (4.22% against 3.18%). The record folds M1's slope against s through Md's conductance, so M1 on Md becomes one transconductor from x, and the shares then add to 3.17% against 3.18% (doc/records/thd_split.txt).

**The wells leak 173 pA at fast_hot.** The junctions of MD, MDR and MDB drew 173 pA out of their well at fast_hot, code 0, and 142 pA at ff, 1.08 V, 70 C (schematic, the wells on a source). A weak-inversion resistor from vdd must carry that with room to spare, so with a fixed bias it conducts 8 nS at the cold corners, and the first cut needed 103 pF for 14 Hz. MWL, a dummy junction of about the wells' area in its own well on the bias diode's gate, adds the same leakage to the resistor's bias, so its current above the leakage stays nearly constant over the corners, and CWD is 60 units (29.3 pF).

**Series segments lost the .op.** The well resistor as five series segments gave the same conductance with less MIM, but the .op of the psrr bench failed at tt, code 0 (gmin and source stepping failed, and the transient op landed with -7 dB of gain) and at slow_cold, code 7 (790 mV off the released transient). During gmin stepping the shunt that ngspice puts on every node exceeded the resistor's saturation current of about 0.1 nA, so wd collapsed, and the four internal nodes made it worse. One long device (1u x 56u) has the same conductance in weak inversion and no internal node, and every .op then converges (fast_hot, codes 0 and 7, through source stepping).

**58 fF from in to wd cost 15 dB of A0.** With CWD's units interleaved with C1's in the array, the extraction put 58 fF between in and wd. At the 0.02 Hz of the ac bench's A0 point the input then moved wd against the well resistor, and wd moved s through Md's body, a second input beside x. Deleting that one capacitor from a copy of the extraction restored 56.4 dB. CWD is now drawn in its own columns beside the array, behind its dummy ring, with 0.4 fF left.

**The filtered well lost the channel's .op at fast_hot, and left the core.** With the well on wd and the push-pull core together, the channel bench's .ac deck at fast_hot fell back to a transient operating point at its second .op (test mode on): dynamic gmin, true gmin and source stepping all failed (`signoff sim signoff/peal4c.toml channel --corner fast_hot`). Copies of that deck converged with wd tied to vdd, and also with h tied to bp_t, so the two weak-inversion resistor nodes together leave Newton no path; a diode clamp from vdd to wd did not help. The filter brings nothing to the psrr row while Mp's term (next paragraph) dominates: pinning wd moved vdd to out from 1.21 to 1.29 V/V only after Mp's and CH's supply were made quiet. So MD, MDR and MDB have their wells on vdd again in the shipped core, and the filter stays in the history (psrr_db 45 to 54 dB at codes 0, 7 and 63 at the three corners on the first release's core, extracted, before route A was merged) until the push-pull source stops carrying the supply.

**Mp brings the supply into the signal path.** The psrr bench gives 5 to 10 dB at codes 0, 7 and 63 at the three corners, against at least 40 dB, and about 15.5 dB in the first release. Mp's source is vdd, and its gate h sits on the divider from x, which is referenced to vss, so h follows vdd only by CH's share (1 - c = 0.12) and Mp's VSG carries c = 0.88 of the supply, the same coefficient as its signal from x. At tt, code 0, vdd to out is 9.89 V/V, 3.39 with Mp's source on a quiet supply, and 1.21 with CH's plate quiet as well; pinning wd then changes nothing (copies of the extracted psrr deck). Any push-pull device whose gate is driven passively from x and whose source is vdd carries this term, so the fix is a change of topology (for example an nMOS pair for M1, whose tail current source needs no second rail); it is open, and the psrr row with it.

## Tuning range

**Code 63 missed 5 kHz on a hot die.** f0 goes as the unit-T current over U_T and the capacitances, and the DAC's current is a fixed ratio of the host's 5 nA reference, so f0 falls about as 1/T. With each unit-T at (3 + code)/5 units, code 63 gave 5.32 kHz at slow_cold and 4.35 kHz with the same ss devices, 1.08 V and wcs capacitors at 70 C, 4.21 kHz in the worst of 10 mismatch samples, and 4.64 to 5.04 kHz with tt devices at 70 C (rows tune_high_hot and tune_low_cold, `signoff sim signoff/peal4c.toml ac_high ac_low` on 6c47500, extracted core). The sign-off corners pair 70 C only with ff devices and bcs capacitors, which raise f0 about as much as the heat lowers it, so no sign-off row saw it. Code 0 had room, at most 366 Hz at ff, 1.32 V, 0 C with bcs capacitors.

**M3 at slow_cold bounds the current at code 63.** Every tuning current was scaled in scratch netlists by widening the summing mirror's copy MNC. At ss, 1.08 V, 70 C, wcs, code 63 then gave 5.16, 5.36, 5.56 and 5.96 kHz for 1.2, 1.25, 1.3 and 1.4 times the current, while the gain at code 63 at slow_cold fell from 25.24 dB to 24.88, 24.76, 24.60 and 24.21 dB (ac_high bench, nominal, extracted core). At 1.08 V and 0 C out sits at 0.90 V at code 63, and at 1.3 times M3B keeps only 19 mV above its saturation voltage (39 mV before), so A0 falls from 55 to 43 dB. A base of two units with MPD at four fingers, which keeps code 0 and gives code 63 1.48 times, reached 6.0 kHz hot but 24.26 dB at slow_cold, under the gain_high_code row. A tuning current that rises with temperature would remove the trade, but the reference is a fixed current from the host.

**The kept scale is 1.25.** MPD has five unit-T fingers and MPB's sink four copies of MNB in series, so every unit-T carries (3 + code)/4 units at every code. Over 10 samples code 63 at 70 C gives 5.08 to 5.63 kHz with ss devices, 1.08 V and wcs capacitors and 5.62 to 6.07 kHz with tt devices, code 0 at 0 C gives 405 to 454 Hz with ff devices, 1.32 V and bcs capacitors, and the gain at code 63 at slow_cold is 24.85 dB (same command on the changed netlist). Both ends keep little margin, 1.7% on tune_high_hot in its worst sample and 0.35 dB on gain_high_code, and M3B keeps 24 mV at slow_cold, code 63, under the 30 mV aim (headroom record, schematic). Code 5 now carries exactly what code 7 did before (2 nA per unit-T and 2 nA in MPB), so the core's operating point at the specification's code is unchanged. It gives 945 Hz at tt against 1057 Hz at code 6 (ac bench, extracted core), so the rows, the controller's reset word, the model and the benches moved to code 5.

## Noise

**A smaller C_O raised the noise.** CL was cut from 7.5 to 3 pF to widen M1's linear range, and with the current changes that followed the input noise went from 29 uV to 42 to 44 uV at tt. Most of it is channel shot noise of MF, ML and M3, which falls only with larger capacitors and more current. Open; the power limit leaves room for about twice the present current.

## Benches

**A linear detrend took part of the tone with it.** The first THD script removed a fitted line before the FFT, which over whole cycles correlates with the tone. A pure sine read 0.11% and a 1% second harmonic read 0.93%. The script now fits the line and the harmonics together; its tests caught the error.

**ngspice control-language traps.** In `let`, a `<` is taken as a redirection, so comparisons use `lt`. Vectors made before another analysis need their plot's name (`tran1.tx`). A name such as `$case.txt` is read as one variable, so file names use `{$case}`. A vector made before `reset` is gone afterwards, so loops keep values in `set` variables.

**A cold .op of the testmode bench found the bias lines off.** With the rebuilt core at slow_cold, the first .op with test mode off failed gmin and source stepping, and the pseudo-transient stopped with bn_ls at 54 mV and out at 2.5 mV, so no centre frequency was found. The same deck converged at codes 0 and 63, with test_buf taken out, and with test_en driven without its 1 kOhm, so the state depends on the solver's path and not on the buffer's DC. The testmode bench now runs a transient released from settle before each .op, as the ac bench does, and prints its figures only if the .op agrees with the end of the transient within 3 mV.

**The channel record repeats time points.** ngspice writes a breakpoint twice, so the readers keep the later of two equal times instead of rejecting the file.

## Model

**kappa_eff = 1 overstated gain and Q.** With kappa_eff = 1 in the damping term, as the plan had it, equation (1) gave 26.10 dB and Q 2.50 at tt, on parameters from the model's block runs made by hand on the extracted core, against 25.36 dB and 2.33 from the ac bench. The follower sees x - g = (1 - b) x - a out, and 1 - b equals a only if g has no capacitance of its own. The extraction gives g 0.22 pF to ground, mostly the bottom plates of CA and CB, and the attenuator run reads a = 0.070 and b = 0.913. Equation (1) keeps its form with kappa_eff = a / (1 - b), which is 0.81, and then gives 25.54 dB and Q 2.37 (model bench in .ci/run on f1eb9a5).

**One Mr segment at VGS = 0 loaded g at fast_hot.** The first attenuator run held Mr's gate at g's level. At fast_hot the one segment in that run conducted tens of nS, b read 0.866 instead of 0.912, and kappa_eff fell to 0.49, so the model's gain came out at 24.50 dB, on the limit. The whole chain is biased above 22 GOhm and carries nothing at f0, so the run now puts Mr's gates at vss.

**Solver noise read as distortion.** The first large-signal tables came from sweeps at the benches' reltol of 1e-4, which leaves about 3 pA of noise on currents of 34 nA. M3's output conductance moves its current by less than that over a 2 mV step, and the tables' ripple gave 0.5% THD at 1 mVpp, where the distortion should scale with the amplitude. The table sweeps now run at reltol = 1e-6 (tighter settings stopped the .op of the M3 sweep), and with smooth (Catmull-Rom) interpolation the THD at 0.5, 1 and 2 mVpp is 0.16, 0.33 and 0.65% (tt, on the block runs made by hand).

**The table decks did not converge together at fast_hot.** With M1's 2D sweep, M3's sweep and Mf's sweep in one deck, the .op at fast_hot failed gmin and source stepping and fell back to a transient one, while each of them alone converged. They now run as three decks. M3's deck alone still falls back at fast_hot (a stack of two pMOS between held sources, so the pseudo-transient's end is its only DC state). That deck alone is allowed to, and its table must agree within 2% with M3's current in the DAC run, whose .op converges. M1's table is held to the first pass the same way.

**Headroom decides Q at 30 mVpp.** A first large-signal core with M1's transfer at a fixed drain and M3 as a fixed current kept out's whole 0.57 Vpp swing at 30 mVpp in and gave a Q drop of 3%. M1 is now a table over x and out with M2 and its bias branch in place, and M3 a table over out, so M2 leaving saturation and M3 nearing the supply both limit the swing. At slow_cold out sits at 0.84 V on 1.08 V, and at 30 mVpp its positive peaks reach 1.04 V, where M3's table has fallen from 34.9 to 27.8 nA, so the model's Q falls from 2.31 to 1.39 (a 40% fall, against 6% at tt and 8% at fast_hot). The negative peaks (0.65 V) leave M1's current within 0.3% of its value at out0. This is a record of the stretch row, not a limit.

## Layout

**Metal1 too close on the narrow fingers.** The first DRC run of the core found 52 M1.b errors. Where two fingers of the Mr chain were joined on Metal1 at the height of their contacts, the link ran 0.14 um from the gate contact, which spans a w=0.15u finger end to end. The link now runs below the contacts. The tie rings of MF and MFR came 0.05 um from the gate pads, and the rings were raised by 0.3 um.

**LVS refused the schematic's wire estimates.** The schematic holds four plain capacitors (CPX, CPG, CPO, CPS) that estimate the wiring, and LVS fails on ideal elements. `make netlist` now also writes build/netlist/c4_core_drawn.spice without them, and the layout is compared with that. The drawn netlist carries its own extracted wiring in their place.

**The first layout lost 2 dB of gain.** The unshielded first cut gave 23.8 dB at tt on the core bench, against 25.96 dB for the same bench on the schematic without wire estimates. The extracted netlist showed 213 fF from in to g and 248 fF from g to vss, among others, because the plate tracks of the array and the buses of each channel ran side by side in name order. A scratch run that added 0.9 pF from g to vss to the schematic cost 1.3 dB and dropped Q from 2.39 to 2.02, while 1.1 pF on x or 0.4 pF on ls changed almost nothing. Shielding every bus and track with the supply removed the coupling into g but doubled g's ground capacitance (24.07 dB). The fix keeps the shields for every net but g and out, which take the last places with two empty tracks beside them. Narrower rows with the risers beside them halve the length of the buses. The capacitor groups on g and out fill the centre columns of the array, so their tracks run in few gaps, and neighbouring units on one net are strapped across the gap so that only the lowest of a run reaches its track. The rows that hold g sit next to the array. With the present schematic that gives 25.36 dB at tt and 25.03 dB at fast_hot, with 220 fF from g to vss, of which about 130 fF are the bottom plates of CB and CA. A scratch copy with CB's plates swapped (top plate on g) in both schematic and layout gave 0.08 dB more at tt and fast_hot, before the straps.

**The command bench of the own checks was refused.** signoff takes a command's figures only if it reads the netlist under test. layout/rules.py now takes the extracted netlist with `--netlist` and refuses one that does not hold the GDS's top cell.

**A missing row stripe was not caught.** The first layout fault left out the tie stripe under the MLS row, and lub_far_um2 stayed at 0, because the stripes of the rows above and below are within 20 um of all of MLS. The fault now leaves out the ring around M2 and M2R, whose 32 um fingers are then 110.8 um2 out of reach.

**The core bench's .op failed on the schematic with wire estimates.** On build/netlist/c4_core.spice the .op of benches/core.sp did not converge (gmin and source stepping failed) and landed near 0 V on every node. With gmin=1e-15, as in signoff/peal4c.toml, it converges and agrees with the transient within 0.01 mV. The configuration now uses the same options. On the extracted core it converges at all three corners.

**The channel's .op failed with the drawn core.** In a scratch run of the ac bench with c4_core's layout key added to signoff/peal4c.toml, gmin and source stepping both failed and the transient op that ngspice falls back on left x at 22 mV and out at 113 mV, so the .op was 608 mV off the released transient and no gain was measured. noopiter and .nodeset on x, g, ls and out did not help. itl2=1000 did: the .op then agrees with the transient within 0.5 mV at tt, and signoff/c4_core.toml carries the option. The 1e14 Ohm shunt that signoff/peal4c.toml now sets on every node works as well, and with it the ac bench on the drawn core holds its .op at all three corners.
