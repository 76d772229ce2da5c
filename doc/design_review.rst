Design review
=============

The plan was reviewed before any transistor work, and each finding was fixed in the plan. The table keeps the failing case in short, its severity, the fix, and the run that covers it in this release. "Open" means the run exists and still misses, or the part is not built yet. Figures are from the schematic, in the `signoff run signoff/peal4c.toml` of this release unless a record is named. Rows C1 to C3 come from a second reading of the revised plan and are entered here with what the first transistor runs showed.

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
     - ac bench, gain_db and q, at every corner in CI. Met at tt (25.27 dB) and slow_cold (25.24 dB); gain missed at fast_hot (27.74 dB, Q 2.94), see C2.
   * - R2
     - With A0 of 60 dB the finite loop gain costs about 1 dB of passband gain.
     - medium
     - M3 cascoded, A0 of at least 70 dB.
     - ac bench, a0_db. Open: 60.5 dB at tt, 70.9 dB at slow_cold, 49.8 dB at fast_hot (M1 in moderate inversion with 0.2 V of VDS).
   * - R3
     - out leaves its window over codes and temperature, and the test buffer runs out of headroom at slow_cold.
     - high
     - pMOS follower MF in its own well, level shifter MLS, M2's gate from a replica.
     - doc/records/headroom.txt at codes 0, 7 and 63 at all three corners. Open: out rises with the code because M1 is in moderate inversion, M1 leaves saturation at code 0 at tt and fast_hot, and at slow_cold the core has no DC solution from about code 18 up (x reaches 0.96 V at code 63).
   * - R4
     - Noise over its limit at fast_hot, and mirror noise reaching M3.
     - high
     - Budget at fast_hot; bp_t filtered inside tune_dac.
     - noise bench at every corner and doc/records/noise_fast_hot.txt. Open: 43.8 uV at tt, 40.5 uV at slow_cold and 41.5 uV at fast_hot on the schematic, mostly channel noise of MF, ML and M3.
   * - R5
     - Releasing settle samples the signal onto g and shifts out's DC.
     - high
     - During settle g is held at g_rep, a signal-free replica level.
     - channel bench (code steps 7 to 63, 63 to 0 and 0 to 63 with a tone through each release) and doc/records/code_step.txt. Open: 10 ms after a release to code 63 out has moved 276 mV at tt, 83 mV at slow_cold and 96 mV at fast_hot; after 63 to 0 it moves 8 to 58 mV.
   * - R6
     - Gate tunnelling from MF's drain into g against MR's resistance.
     - high
     - MF's drain at vss; leakage into g budgeted at 10 mV over MR's resistance at fast_hot.
     - doc/records/leakage_fast_hot.txt. Open: see R12.
   * - R7
     - THD margin at slow_cold.
     - medium
     - a = 0.07 for at most 1.5% at tt.
     - thd bench at slow_cold in CI: met, 0.99% (0.98% at tt). The crossing runs are not made yet.
   * - R8
     - Malformed serial frames load test mode or a wrong code.
     - medium
     - Latch only after exactly 8 sclk edges; read back the word in force.
     - Open in sign-off: the controller's logic bench row is pending. The pytest bench (tests/test_ctrl.py) covers 7-edge, 9-edge and glitched frames.
   * - R9
     - Code 63 reaches only 5.0 kHz hot with high capacitors.
     - medium
     - Code map from about 300 Hz to 6.6 kHz at tt.
     - tune bench at every corner with 10 mismatch samples. Open: code 63 gives 4.26 to 4.79 kHz at tt and 2.82 to 2.95 kHz at fast_hot, and slow_cold has no DC solution at the high codes. The crossing runs are not made yet.
   * - R10
     - Holding only g during settle leaves out railed after release.
     - high
     - Mo also holds out at out_rep.
     - channel bench and doc/records/code_step.txt. Open, see R5.
   * - R11
     - The bp_t filter cannot meet its corner, leakage drop and dwell together.
     - high
     - Filter resistor (a pMOS in weak inversion) scaled with the DAC current, shorted while settle is high.
     - doc/records/leakage_fast_hot.txt (drop across the filter), doc/records/code_step.txt (I_tau_h at release). Open: the core hangs about 1800 um2 of pMOS gate on bp_t, and at fast_hot and code 7 the filter drops 5.9 mV, against 0.8 mV at most with the tune_dac bench's test load.
   * - R12
     - Leakage into g through MF's overlap and through Ms.
     - medium
     - MF narrow, Ms a T-switch with its middle node at ls while off.
     - doc/records/leakage_fast_hot.txt. Open: MF is 20 um wide for noise; at fast_hot and code 7 its four units take 2.7 pA from g and g sits 40 mV below ls.
   * - C1
     - M1 alone gives about 3.5% THD at 10 mVpp, which the plan's budget leaves out.
     - high
     - M1 runs in moderate inversion (gm/I about 11 /V), which widens its linear range; a is lowered to 0.036 with a larger I_tau_l.
     - thd bench. Met at tt (0.98%) and slow_cold (0.99%); missed at fast_hot (17.2%), where Q is high (C2). The cost shows in R9 and R3.
   * - C2
     - MR's corner acts at about ten times its own frequency through the attenuator, so Q and gain rise at low codes.
     - high
     - MR is eight long segments biased from a current, about 20 GOhm at tt.
     - ac bench at code 7, ac_low and ac_high benches at codes 1 and 63 (own rows gain_low_code, q_low_code, gain_high_code, q_high_code), and the stab bench. Open at fast_hot, where MR's resistance falls: Q 2.94 at code 7, 5.35 at code 63, and the code-0 step rings (ring_ratio 1.08); at code 1 the fast_hot .op is not held.
   * - C3
     - The bp_t filter does not settle in the 10 ms dwell, so release samples wrong levels.
     - high
     - settle goes to tune_dac and shorts the filter's resistor while high.
     - tune_dac block bench (63 to 0 settles in 3.8 to 4.1 ms) and the channel bench, whose ok figure includes the 7 to 63, 63 to 0 and 0 to 63 steps. The release itself is open, see R5.
