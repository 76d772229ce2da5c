=========================
peal4c filter bank channel
=========================

peal4c is one channel of an auditory filter bank for a hearing-aid or cochlear-implant chip on IHP SG13G2. It is a capacitively coupled current conveyor (C4) bandpass with about 25.5 dB of passband gain and a Q of 2.3, whose centre frequency a 6-bit current DAC tunes from about 300 Hz to 6 kHz. A test path copies the filter output to a tester pin, and a small serial controller loads the code and the mode bits. The channel draws under 200 nW from one 1.2 V supply with test mode off.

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

The input drives C1 onto the floating node x. M1, on a source raised by the pMOS Md and cascoded by M2, is the amplifier, and the pMOS source M3 carries I_tau_h into out. The pMOS follower Mf, fed by Ml with I_tau_l, closes the feedback from out to x through the attenuator Ca and Cb, so its current swings by only a = Ca / (Ca + Cb), about 7%, of out. The passband gain is C1 / C2eff, where C2eff is C2 plus the series pair of Ca and Cb. The centre frequency is proportional to the DAC current, which feeds M3 and Ml from one tuning line, so their ratio and with it Q stay fixed over the codes. The weak-inversion resistor Mr sets the DC level of Ca's far side from ls, a level-shifted copy of out, and a replica of the amplifier holds g and out at their DC levels while settle is high.

Pins
====

================  =========  ==========================================================
Pin               Direction  Function
================  =========  ==========================================================
in                in         signal input, AC coupled by C1 (25 pF); the source sets its DC
out               out        filter output, about 0.55 to 0.9 V DC; load only as the channel bench does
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
5:0  code      7      DAC code, f0 about 300 Hz + 100 Hz per step at tt
===  ========  =====  ===================================================================

=====================================================  ===========  =======
Host timing                                            Limit        Nominal
=====================================================  ===========  =======
sclk period                                            >= 1000 ns   1000 ns
sclk high and low time                                 >= 400 ns    500 ns
sdi setup and hold to the rising edge of sclk          >= 100 ns    500 ns
sclk low before and after each edge of cs_n            >= 100 ns    500 ns
=====================================================  ===========  =======

Operation
=========

After power-up the host pulses rst_n, which sets code 7, test_en 0 and settle 1, and waits 20 ms while the bp_t filter charges and the replica settles. It then writes the code it wants with settle set, waits 10 ms, and writes the same frame with settle cleared. out reaches its final level within the release row's 20 mV about 60 ms after settle falls. A code change repeats the two writes. For example, to move to code 42 the host writes 0xAA, waits 10 ms and writes 0x2A, which reads back 0xAA.

Test mode (test_en 1) draws about 1.5 uA more and shifts f0 by under 1%. The pin then follows ls, whose DC gain from out is about 0.8, and tracks out across the passband within 0.04 dB once that gain is divided out.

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

RESULTS_TABLE

Plots
=====

PLOTS

Open items
==========

OPEN_ITEMS
