==========================
peal4c filter bank channel
==========================

peal4c is one channel of an auditory filter bank for a hearing-aid or cochlear-implant chip on IHP SG13G2. It is a capacitively coupled current conveyor (C4) bandpass with about 26 dB of passband gain and a Q of 2.4, whose centre frequency a 6-bit current DAC tunes from 365 Hz at code 0 to 6.4 kHz at code 63 at tt. A test path copies the filter output to a tester pin, and a small serial controller loads the code and the mode bits. The channel draws under 200 nW at code 5 from one 1.2 V supply with test mode off.

The analog blocks are transistor-level schematics on the kit's sg13_lv MOS and cap_cmim. The C4 core is drawn and extracted, and every figure of the core below comes from its extraction. The controller is synthesisable SystemVerilog and has been placed and routed with the kit's stock OpenROAD flow.

Block diagram
=============

::

                  iref (5 nA, sunk by the host)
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
    sclk, sdi, cs_n, rst_n --> ctrl --> code[5:0], test_en, settle ; sdo

The input drives C1 onto the floating node x. M1, on a source raised by the pMOS Md and cascoded by M2, is the amplifier. The pMOS sources M3 and Mp carry its current into out; Mp's gate h follows x through the capacitive divider CC and CH, so Mp's current falls as M1's rises, the two exponentials' second harmonics cancel, and their slopes add. h takes its DC from the tuning line through the MOS resistor Rh, and is tied to it while settle is high. The pMOS follower Mf, fed by Ml with I_tau_l, closes the feedback from out to x through the attenuator Ca and Cb, so its current swings by only a = Ca / (Ca + Cb), about 4.5%, of out. The passband gain is C1 / C2eff, where C2eff is C2 plus the series pair of Ca and Cb. The centre frequency is proportional to the DAC current, which feeds M3, Mp and Ml from one tuning line, so their ratio and with it Q stay fixed over the codes. The weak-inversion resistor Mr sets the DC level of Ca's far side from ls, a level-shifted copy of out, and a replica of the amplifier holds g and out at their DC levels while settle is high.

Pins
====

================  =========  ==========================================================
Pin               Direction  Function
================  =========  ==========================================================
in                in         signal input, AC coupled by C1 (38 pF); the source sets its DC
out               out        filter output, about 0.55 to 0.9 V DC, unbuffered; the rows hold with no load on it, so a following stage must be buffered
pin               out        tester pin, drives 20 pF and 1 MOhm while test_en is high
iref              in         reference, 5 nA sunk by the host
sclk, sdi, cs_n   in         serial port of ctrl, logic levels at vdd
rst_n             in         asynchronous reset of ctrl, active low
sdo               out        readback of the word in force
vdd, vss          supply     1.08 to 1.32 V
================  =========  ==========================================================

code[5:0], test_en and settle run from ctrl to the analog blocks inside the channel.

Serial frame
============

An 8-bit frame is shifted in MSB first on the rising edge of sclk while cs_n is low, and becomes the word in force at the rising edge of cs_n only if exactly 8 sclk edges arrived. Any other count, or a frame cut by a glitch on cs_n, leaves every output unchanged. While a frame goes in, sdo returns the word that was in force when cs_n fell.

===  ========  =====  ===================================================================
Bit  Field     Reset  Function
===  ========  =====  ===================================================================
7    settle    1      holds g and out at the replica's levels and shorts the bp_t filter
6    test_en   0      biases the test buffer and connects ls to the tester pin
5:0  code      5      DAC code, f0 about 120 Hz times (3 + code) at tt, see below
===  ========  =====  ===================================================================

The DAC gives every unit-T device of the core (3 + code)/4 nA, and f0 follows that current. At tt on the extracted core, code 0 gives 365 Hz, code 5 gives 945 Hz and code 63 gives 6.40 kHz (ac_low, ac and ac_high benches), which is about 120 Hz times (3 + code) at the low codes and 97 Hz times (3 + code) at code 63, where M3 comes near the edge of saturation. f0 falls about as 1/T with temperature. At the three corners and at the crossings of the rows tune_high_hot (70 C) and tune_low_cold (0 C), with 10 mismatch samples each, code 0 stays at or below 454 Hz and code 63 at or above 5.08 kHz.

=====================================================  ===========  =======
Host timing                                            Limit        Nominal
=====================================================  ===========  =======
sclk period                                            >= 1000 ns   1000 ns
sclk high and low time                                 >= 400 ns    500 ns
sdi setup and hold to the rising edge of sclk          >= 100 ns    500 ns
sclk low before and after each edge of cs_n            >= 100 ns    500 ns
sdo setup and hold at the rising edge of sclk          50 ns
=====================================================  ===========  =======

sdo changes on the falling edge of sclk. Its 50 ns row is what the flow's SDC assumes of the host, because a value launched by the rise of cs_n (the new word's settle bit) has only the host's 100 ns before the first rising edge of the next frame.

Operation
=========

After power-up the host pulses rst_n, which sets code 5, test_en 0 and settle 1, and waits 20 ms while the bp_t filter charges and the replica settles. It then writes the code it wants with settle set, waits 10 ms, and writes the same frame with settle cleared. out reaches its final level within the release row's 20 mV about 60 ms after settle falls. A code change repeats the two writes. For example, to move to code 42 the host writes 0xAA, waits 10 ms and writes 0x2A, which reads back 0xAA.

Test mode (test_en 1) draws about 1.2 uA more and shifts f0 by under 1%. The pin then follows ls, whose DC gain from out is about 0.8, and at code 5 tracks out across the passband within 0.071 dB once that gain is divided out (testmode bench, results below). Near the top of the tuning range the path from out to ls through Mls rolls off within the passband, so there the pin's tracking fails the 0.5 dB row. At code 63 and tt it is 2.09 dB, with ls 1.1 to 2.1 dB below its DC gain from out across the passband while pin stays 0.54 dB under ls (testmode bench at code 63, extracted core, ``signoff sim`` on 05d75cb, with ls probed in a copy of its deck).

Operating conditions
====================

=========================  ===================================================
Condition                  Range
=========================  ===================================================
Supply vdd                 1.08 to 1.32 V
Temperature                0 to 70 C
Reference iref             5 nA
Source                     300 Ohm with 10 pF, then 10 kOhm in series (a microphone model)
Tester pin load            20 pF parallel 1 MOhm
Corners signed off         tt (1.2 V, 27 C); slow_cold (ss, 1.08 V, 0 C, passives wcs); fast_hot (ff, 1.32 V, 70 C, passives bcs)
=========================  ===================================================

Results
=======

Every figure below comes from one run of ``.ci/run`` on a clean clone of commit a7832b2 (``signoff run signoff/peal4c.toml``, 8 cores), unless it names another run. The Run column names the bench within it. "Extracted" means the transistor benches, with c4_core simulated from its extraction and tune_dac, bias_mirror and test_buf from their schematics with the kit's junction areas and estimated wire loads. "Model" means the Python model with parameters from block runs on the same netlists at the same corner. Rows are at code 5 unless they say otherwise, and a range gives the least and greatest of 10 fixed-seed mismatch samples.

=================================  =================  ==================  ================  ================  =========  ============================  ===============
Row                                Limit              tt                  slow_cold         fast_hot          Source     Run                           State
=================================  =================  ==================  ================  ================  =========  ============================  ===============
Passband gain                      24.5 to 27.5 dB    26.19 dB            26.31 dB          25.72 dB          extracted  ac                            met
Small-signal Q                     at least 1.5       2.41                2.43              2.34              extracted  ac                            met
f0 at code 0, 10 samples           at most 500 Hz     350 to 390 Hz       359 to 407 Hz     397 to 415 Hz     extracted  tune                          met
f0 at code 63, 10 samples          at least 5 kHz     6.17 to 6.93 kHz    6.14 to 7.00 kHz  6.60 to 7.01 kHz  extracted  tune                          met
f0 monotonic in code, 10 samples   1                  1                   1                 1                 extracted  tune                          met
f0 at code 63 at 70 C, 10 samples  at least 5 kHz     5.62 to 6.07 kHz    5.08 to 5.63 kHz                    extracted  ac_high                       met
f0 at code 0 at 0 C, 10 samples    at most 500 Hz                                           405 to 454 Hz     extracted  ac_low                        met
Input noise, 100 Hz to 10 kHz      at most 35 uV rms  25.6 uV             23.6 uV           28.7 uV           extracted  noise                         met
THD, 10 mVpp at f0                 at most 2%         1.26%               1.39%             1.02%             extracted  thd                           met
THD after 200 ms of the tone       at most 2%         1.26%               1.41%             1.02%             extracted  thd_settled                   met
Test mode f0 shift                 at most 3%         0.039%              0.021%            0.184%            extracted  testmode                      met
Pin tracking, passband             at most 0.5 dB     0.071 dB            0.069 dB          0.066 dB          extracted  testmode                      met
Supply power, test mode off        at most 300 nW     167 nW                                                  extracted  power                         met
Channel tone gain, controller on   24.5 to 27.5 dB    26.21 dB                                                extracted  channel                       met
Channel works                      1                  1                   1                 1                 extracted  channel                       met
Ringing after 10 periods           at most 0.1        0.045               0.0093            0.0060            extracted  stab                          met
Supply rejection, codes 0, 5, 63   at least 40 dB     4.3 dB to 7.2 dB    4.4 dB to 7.2 dB  4.1 dB to 7.2 dB  extracted  psrr                          missed, pending
Gain at code 0                     24.5 to 27.5 dB    26.51 dB            26.75 dB          25.51 dB          extracted  ac_low                        met
Gain at code 63                    24.5 to 27.5 dB    25.34 dB            24.85 dB          25.23 dB          extracted  ac_high                       met
Q at code 0 and 63                 at least 1.5       2.45, 2.43          2.48, 2.30        2.27, 2.44        extracted  ac_low, ac_high               met
Release shift of out, 10 samples   -20 to 20 mV       -14.6 to -7.4 mV                                        extracted  release                       met
Model f0 against transistors       at most 5%         0.38%               0.84%             1.15%             model      model                         met
Model gain                         24.5 to 27.5 dB    27.13 dB            27.24 dB          26.96 dB          model      model                         met
Model Q                            at least 1.5       2.66                2.68              2.65              model      model                         met
Dynamic range (stretch)            at least 48 dB     47.8 dB             48.6 dB           47.2 dB           model      model                         missed
Fall of Q, 1 to 30 mVpp (stretch)  none               19.0%               38.2%             26.3%             model      model                         printed
Controller testbench failures      0                  0                                                       RTL        logic (Icarus)                met
Unknown outputs after reset        0                  0                                                       RTL        logic (Icarus)                met
Worst setup slack                  at least 0 ns      48.56 ns                                                routed     flow (slow and fast corners)  met
Worst hold slack                   at least 0 ns      0.186 ns                                                routed     flow (slow and fast corners)  met
Route violations                   0                  0                                                       routed     flow                          met
=================================  =================  ==================  ================  ================  =========  ============================  ===============

The controller's rows and the power row are taken once, in the tt column. The flow times the routed controller at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the kit's standard cells with a 5% derate, and prints the worst of both.

Away from code 5, at slow_cold, a 10 mVpp tone at f0 fails 2% THD from about code 15 up: 1.79% at code 11, 2.20% at code 15, 3.96% at code 31 and 7.11% at code 63 (thd bench at those codes, extracted core, ``signoff sim`` on 05d75cb). out's DC rises with the code while its positive peaks stop about 90 mV under the 1.08 V supply, where M3 runs out of headroom, so the swing above the DC is squeezed and at code 63 the tone's gain is about 3 dB under the small-signal gain.

The model's THD at 10 mVpp is 1.63%, 1.82% and 1.47% against the transistors' 1.26%, 1.39% and 1.02%, so at 10 mVpp it is pessimistic by about a third. At slow_cold, above 10 mVpp, the transistors' THD rises faster than the model's, because out's positive peaks come within about 60 mV of the 1.08 V supply. They gave 4.9% THD at 14 mVpp and a Q of 0.82 at 30 mVpp, against the model's 3% THD at 18 mVpp and Q of 1.62 (copies of the thd bench's deck with larger tones at slow_cold, code 5, extracted core, on 05d75cb), so at slow_cold the model's dynamic range and fall of Q are optimistic. The model carries Mp's divider and h's corner, and its f0 is within 1.2% of the transistors' at every corner. Its gain reads about 1 dB above the ac bench.

Plots
=====

The plots are drawn by ``python3 doc/plots/plots.py`` (``make plots``) from the run folders of the same run. The layout picture is drawn by ``layout/png.py``.

.. figure:: plots/ac_response.png

   AC response from the mic source to out at codes 0, 5 and 63, tt, extracted core (ac_low, ac and ac_high benches).

.. figure:: plots/f0_code.png

   Centre frequency against code at the three corners, 10 mismatch samples each, extracted core (tune bench). The dashed lines mark 500 Hz and 5 kHz.

.. figure:: plots/noise_density.png

   Input-referred noise density at code 5, extracted core (noise bench). Here each frequency is referred by the gain at that frequency; the noise row refers the integrated output noise by the peak gain.

.. figure:: plots/model_amplitude.png

   THD at f0 and Q against input amplitude, from the model at the three corners (model bench). At slow_cold out sits near 0.83 V on a 1.08 V supply, and at 30 mVpp its positive peaks reach the region where M3's and Mp's currents fall (the model's M3 table), so Q falls by 38% there.

.. figure:: layout_c4_core.png

   The drawn C4 core (layout/c4_core.tcl), DRC and LVS clean in ``signoff run signoff/c4_core.toml``.

Open items
==========

Supply rejection misses the project's own row: vdd reaches out at f0 only 4 to 7 dB below the signal, against at least 40 dB. Mp's source is vdd while its gate follows x, which is referenced to vss, so Mp carries the supply with the same coefficient as its signal. A filter on Md's well, which carried the supply into the first release's core, was built and then taken out, because with Mp present it gives nothing (doc/design_notes.md). Boards must keep the supply's ripple at f0 well below the signal until this is fixed.

A0 at code 5, as the ac bench takes it at 0.02 Hz, is below the 60 dB that the architecture plans, and the gain rows are met with it. Mr rectifies a large tone, so out's DC rises by up to 51 mV at 10 mVpp and 195 mV at 30 mVpp; THD is also judged after that shift has settled. The drop across the bp_t filter resistor was 1.38 mV at fast_hot against a 1 mV budget on the first release's core, while I_tau at release stays within 3.5% of its final value. signoff/pending lists every open item with its figures.
