Design review
=============

The plan was reviewed before any transistor work, and each finding was fixed in the plan. R13 to R27 come from the review of the first transistor cut. The table keeps the failing case in short, its severity, the fix, and the run that covers it in this release. "Open" means the run exists and still misses, or the part is not built yet. Bench figures are at tt, slow_cold and fast_hot, at code 7 unless a row says otherwise, on the extracted core, from the run of .ci/run on a clean clone of this release (`signoff run signoff/peal4c.toml`). Records name their command and run on the schematic. Rows C1 to C3 come from a second reading of the revised plan. The figures in R1 to R27 are those of the first release's run (f1eb9a5). R28 to R40 come from the review of the first release; their figures come from the run of .ci/run on a clean clone of 872750e (extracted core) or from the records they name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - CA and CB in series add a second C2, so C1 / C2 alone overstates the gain by 5 dB and Q falls to 1.1.
     - high
     - The gain is set by C2eff = C2 + CA (1 - a); C2 is drawn small.
     - ac bench, gain_db and q at every corner, on the extracted core. Met: 25.36, 25.41 and 25.04 dB, Q 2.33, 2.33 and 2.27 at tt, slow_cold and fast_hot.
   * - R2
     - With A0 of 60 dB the finite loop gain costs about 1 dB of passband gain.
     - medium
     - M3 long (a stack of l = 20u devices), A0 of at least 60 dB at code 5.
     - ac bench, a0_db. Open: 44.2, 44.6 and 50.3 dB at code 5. At fast_hot Mls's gate current loads out (listed in signoff/pending); the gain rows are met with it.
   * - R3
     - out leaves its window over codes and temperature, and the test buffer runs out of headroom at slow_cold.
     - high
     - Raised source Md, long Mls, M2's gate from vc2, test mux on ls.
     - doc/records/headroom.txt at codes 0, 5 and 63 at tt, slow_cold, fast_hot and ff at 1.08 V and 70 C, on the schematic. Open: M3B keeps 24 mV at slow_cold, code 63, against 30 mV (signoff/pending); every other margin is at least 34 mV.
   * - R4
     - Noise over its limit at fast_hot, and mirror noise reaching M3.
     - high
     - Budget at fast_hot; bp_t filtered inside tune_dac; Mf's gate area.
     - noise bench at every corner on the extracted core, doc/records/noise_contributions.txt and doc/records/dac_filter.txt. Met: 25.7, 23.7 and 28.7 uV.
   * - R5
     - Releasing settle samples the signal onto g and shifts out's DC.
     - high
     - During settle g is held at the replica's ls_rep, out at out_rep.
     - channel bench (every release, judged 59 ms after it) and release bench with 10 mismatch samples. Met: the release bench gives -9.7 to +3.3 mV over the 10 samples at tt, and the channel bench at most 9.4 mV at the three corners without mismatch (fast_hot, release to code 63). MS2 ties ls to ls_rep while settle is high (doc/design_notes.md).
   * - R6
     - Gate tunnelling from MF's drain into g against MR's resistance.
     - high
     - MF's drain at vss, Mr's segments short.
     - doc/records/leakage_fast_hot.txt at code 0, with MS's gate overlap and drain junction counted. Met: 0.33 pA net into g against 1.05 pA.
   * - R7
     - THD margin at slow_cold.
     - medium
     - a = 0.07.
     - thd bench at every corner. Open: 3.06% at slow_cold, 3.18% at tt, 2.69% at fast_hot; doc/records/thd_variants.txt holds the attempts (doc/design_notes.md).
   * - R8
     - Malformed serial frames load test mode or a wrong code.
     - medium
     - Latch only after exactly 8 sclk edges; read back the word in force.
     - logic bench (tb/ctrl_tb.sv through benches/run_logic.py), rows logic_bench and logic_reset: frames of 0, 1, 7, 9, 16 and 24 edges, a glitch on cs_n after each of edges 1 to 7, sclk at the limits of the host's timing and reset at every point of a frame, checked against a model of the frame rules. Met: failures = 0, reset_unknowns = 0. The LSB-first fault fails logic_bench.
   * - R9
     - Code 63 reaches only 5.0 kHz hot with high capacitors.
     - medium
     - Unit-T at (3 + code)/4 units, room for f0's 1/T fall.
     - Rows tune_high_hot and tune_low_cold, 10 samples; crossings record. Met: 5.08 kHz, 454 Hz.
   * - R10
     - Holding only g during settle leaves out railed after release.
     - high
     - Mo also holds out at out_rep.
     - channel and release benches. Met, see R5.
   * - R11
     - The bp_t filter cannot meet its corner, leakage drop and dwell together.
     - high
     - Filter resistor (three pMOS copies in weak inversion) shorted while settle is high; 133 pF.
     - doc/records/dac_filter.txt and doc/records/code_step.txt. I_tau at release within 3.5% at every step and corner (met); the drop across the filter is 1.34 to 1.38 mV at fast_hot, over the plan's 1 mV budget (open, doc/blocks/tune_dac.md).
   * - R12
     - Leakage into g through MF's overlap and through Ms.
     - medium
     - MF small (w = 4u, l = 2u), Ms a pMOS with its gate at vdd when off.
     - doc/records/leakage_fast_hot.txt. Met: MS's channel conducts 3 pS; its gate overlap and drain junction pass 0.99 and 0.54 pA and MF's gate 0.65 pA, which net to 0.33 pA into g. The record counts MS's gate and junction since the release runs showed them (doc/design_notes.md).
   * - C1
     - M1 alone gives about 3.5% THD at 10 mVpp, which the plan's budget leaves out.
     - high
     - M1 degenerated by Md; a at 0.07.
     - thd bench. Open, see R7.
   * - C2
     - MR's corner acts at about ten times its own frequency through the attenuator, so Q and gain rise at low codes.
     - high
     - Mr biased from a follower-held copy, 11 to 16.3 GOhm.
     - ac_low and ac_high benches at codes 0 and 63 (own rows) and the stab bench. Met: gain 24.62 to 25.76 dB, Q at least 2.19, ring_ratio at most 0.0096.
   * - C3
     - The bp_t filter does not settle in the 10 ms dwell, so release samples wrong levels.
     - high
     - settle shorts the filter's resistor while high.
     - doc/records/code_step.txt. Met, see R11.
   * - R13
     - The level chain has no room with lv thresholds.
     - high
     - M1 in weak inversion on the raised source Md, long Mls, test mux on ls.
     - doc/records/headroom.txt at the twelve points. Open: 24 mV for M3B at slow_cold, code 63; see R3.
   * - R14
     - f0 at code 5 spreads 2.4 times over the corners.
     - high
     - f0 proportional to the DAC current.
     - doc/records/f0_spread.txt (975, 994 and 1024 Hz on the schematic) and the ac bench on the extracted core (945, 968 and 983 Hz); tune rows with 10 mismatch samples.
   * - R15
     - A tone at f0 latches an oscillation at fast_hot.
     - high
     - Mr's gates from a signal-free level; rectification recorded.
     - hold bench (30 mVpp at f0 that stops) and doc/records/rectification.txt. The hold bench meets its rows at the three corners: out's peak-to-peak over the last quiet second is at most 0.38 mV and out is at most 13.2 mV from its quiet level 100 ms after the tone (tt, code 0), so no tone latches an oscillation. The rectification record shows out 43 to 51 mV higher at 10 mVpp and 96 to 198 mV higher at 30 mVpp, with g unmoved (open, signoff/pending).
   * - R16
     - The filter itself oscillates at fast_hot at codes 0 and 1.
     - high
     - Every conductance between g and the ls side below 5% of omega0 Ca; Mr within 1.5 times over the corners.
     - doc/records/leakage_fast_hot.txt (4.5% of omega0 Ca at fast_hot, code 0), doc/records/mr_resistance.txt (1.48 times), gain, Q and op_held rows at codes 0 and 63. Met.
   * - R17
     - Releases move out by 61 to 276 mV.
     - high
     - Full-current replica of the new chain; every release counted.
     - channel bench (four releases, the power-up one too) and release bench with mismatch. Met without mismatch, see R5.
   * - R18
     - tune accepts operating points that ngspice never solved.
     - medium
     - A code whose operating point fell back to a transient one fails the run.
     - tune post script and its tests. Met: tests/cases/tune_part_fallback.log fails the post script, and in the tune runs of .ci/run (10 samples at each corner) no code fell back, or the rows would have no value.
   * - R19
     - The planted DAC fault can catch nothing.
     - medium
     - dac bench with its own monotonic row; the fault aims there.
     - The [[fault]] on spec:dac_monotonic in signoff/peal4c.toml.
   * - R20
     - The channel bench does not show normal operation at the corners.
     - medium
     - Tone at the corner's f0, test mode off then on, bridges through 1 kOhm with 10 ns edges, a path that survives lower-casing.
     - channel bench, a command bench of two decks (doc/design_notes.md). Met: ok = 1 at the three corners.
   * - R21
     - The stab bench cannot see a slow loop.
     - medium
     - hold bench, 3 s at each code with no input.
     - hold bench, 3 s with no input at codes 0, 7 and 63, test mode off and on, at the three corners. Met: out moves by at most 0.38 mV peak to peak over the last second (fast_hot, code 0, test mode on).
   * - R22
     - The bp_t filter capacitor is larger than the core.
     - medium
     - Sized from the noise it removes.
     - doc/records/dac_filter.txt: 133 pF, 88,100 um2, where 116 pF keeps the chain's noise below M3's own at slow_cold. The drawn core is 346,000 um2.
   * - R23
     - The bp_t filter cannot settle in the dwell without its bypass.
     - high
     - Resistor shorted while settle is high.
     - doc/records/code_step.txt. Met: within 3.5%.
   * - R24
     - Leakage into g breaks Mr's bounds at code 0.
     - high
     - Net leakage at most 0.5 mV times omega0 Ca.
     - doc/records/leakage_fast_hot.txt. Met, see R6.
   * - R25
     - Mr's bias referenced to ls is the topology that latched.
     - high
     - Gates from ls_rep through MRB, MRF and CRB.
     - hold bench at fast_hot; rectification record. See R15.
   * - R26
     - The off switch on g is a resistor beside Mr.
     - medium
     - MS is a pMOS with its gate at vdd when off.
     - doc/records/leakage_fast_hot.txt. Met: 3 pS.
   * - R27
     - The release row cannot be met at 10 ms at code 0.
     - medium
     - Judged three loop time constants after release.
     - channel bench, 59 ms after each release. Met.
   * - R28
     - THD is M1's and Mf's second harmonic: 3.18% at tt, all H2; M1 alone gives 2.33% and Mf alone 1.62%, 75 degrees apart.
     - high
     - The push-pull source Mp on out (route A), its gate h driven from x by CC and CH, cancels M1's share; a lowered from 0.070 to 0.045, with Ml raised, cuts Mf's.
     - doc/records/thd_split.txt (extracted core, tt: M1's share 0.23% and Mf's 1.28% after the change, against 2.33% and 1.62% before) and the thd and thd_settled rows at every corner. Met: thd 1.25, 1.39 and 1.02%, thd_settled 1.26, 1.41 and 1.02% at tt, slow_cold and fast_hot.
   * - R29
     - Sizing alone trades THD against noise and power (1.56% at 35.7 uV in a partial resize).
     - high
     - Route A, chosen over route B in the model and in one transistor run of each at tt.
     - doc/records/routes.txt (model: route A 1.0 to 1.2%, route B 1.4 to 2.1%) and doc/records/route_b.txt (route B on the schematic: 1.53% at 31.5 uV, 1.30% at 38.1 uV). Met: noise 25.7, 23.7 and 28.7 uV, power 172 nW at tt.
   * - R30
     - vdd reaches out at +9.8 dB at f0, 16 dB under the signal gain, through Md's well.
     - high
     - Md's well filtered from vdd (built and measured: 45 to 54 dB); the push-pull source then brought its own supply term, and the filter left the core (doc/design_notes.md).
     - psrr bench and row at codes 0, 5 and 63 at every corner. Open: 4.1 to 7.2 dB at the nine points (signoff/pending).
   * - R31
     - The tune bench falls back to a transient operating point at the nominal point, unseen.
     - high
     - Not built in this release.
     - Open (signoff/pending).
   * - R32
     - The core's layout is a general machine, and sparse.
     - medium
     - Not built in this release; the present script places the new devices.
     - Open (signoff/pending).
   * - R33
     - The bias mirror's noise sets the bp_t filter's size.
     - medium
     - Not built in this release.
     - Open (signoff/pending).
   * - R34
     - rst_n's release is untimed.
     - medium
     - Not built in this release.
     - Open (signoff/pending).
   * - R35
     - The datasheet's power and noise need their conditions.
     - medium
     - Not built in this release.
     - Open (signoff/pending).
   * - R36
     - Md's well on s loses the level chain's margins.
     - high
     - The well stays on vdd.
     - doc/records/headroom.txt at the twelve points (schematic). Met: M2 keeps 39 mV at ff, 1.08 V, 70 C, code 0; the least margin is M3B's 24 mV at slow_cold, code 63 (R3).
   * - R37
     - A replica switched off after settle turns the settle switches into leaks.
     - high
     - Route B, which would need it, was not built; the replica carries M1's full current.
     - release row with 10 samples at tt. Met: -14.7 to +6.0 mV.
   * - R38
     - A floating push-pull gate settles in seconds.
     - high
     - MHS ties h to bp_t while settle is high; Rh is biased from a unit-T on bp_t through a cascoded mirror, so it tracks the code.
     - channel bench (code steps and releases) and the release and hold rows; doc/records/leakage_h_fast_hot.txt (I_p within 4.6% at fast_hot, code 0) and doc/records/rh_tracking.txt (Rh I / U_T 3.8 to 4.7). Met: main_corners 1 at every corner.
   * - R39
     - Cancelling M1 alone floors at 1.57%.
     - high
     - a lowered to 0.045, with Ml at 19 fingers and Mf at 13 um2 of gate.
     - doc/records/thd_split.txt after the change. Open against the 1.0% aimed at for Mf's share: 1.28% at tt, since the gain and Q rose with C1 and Ml; THD, 1.26%, meets the 1.6% aimed at.
   * - R40
     - Q towards 1.9 breaks the 1.8 target.
     - medium
     - Q kept near 2.4 at tt and code 5.
     - q rows at codes 0, 5 and 63 at every corner. Met: 2.27 (fast_hot, code 0) to 2.48, and 2.41 at tt, code 5.
