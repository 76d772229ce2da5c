v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {peal4c C4 core on the raised-source level chain (junction areas from the kit's own calculation)} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ls}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=bp_t}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=bn_ls}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=bp_r}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=settle}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}

T {amplifier} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3A l=20u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=sM3A lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=gM3A lab=bp_t}
C {lab_pin.sym} 20 30 0 1 {name=dM3A lab=p_m3}
C {lab_pin.sym} 20 0 0 1 {name=bM3A lab=vdd}
T {twelve fingers of the DAC's unit-T (0.5u x 20u); with Mp's thirteen M1 carries 25 nA at code 5 and tt, and M1 with Mp gives the transconductance of 43 nA on M1 alone, so f0 is near 1 kHz with C1 at 78 units. One l = 40u device tracked the l = 20u DAC diode only within 0.75 to 1.6 times over the corners} 140 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3B l=20u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=sM3B lab=p_m3}
C {lab_pin.sym} -20 200 0 0 {name=gM3B lab=bp_t}
C {lab_pin.sym} 20 230 0 1 {name=dM3B lab=out}
C {lab_pin.sym} 20 200 0 1 {name=bM3B lab=vdd}
T {lower half of the M3 stack} 140 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=2u w=128u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=dM2 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=gM2 lab=vc2}
C {lab_pin.sym} 20 430 0 1 {name=sM2 lab=d1}
C {lab_pin.sym} 20 400 0 1 {name=bM2 lab=vss}
T {cascode, W/L 64 so it stays in weak inversion and needs only about 4 U_T; M2B runs at about 130 times its density, which fixes d1 against s at every code} 140 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=8u w=6.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=dM1 lab=d1}
C {lab_pin.sym} -20 600 0 0 {name=gM1 lab=x}
C {lab_pin.sym} 20 630 0 1 {name=sM1 lab=s}
C {lab_pin.sym} 20 600 0 1 {name=bM1 lab=vss}
T {weak inversion at every code and corner; narrowed with its current (25 of 43 nA), so x keeps its level} 140 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MD l=2u w=13.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=sMD lab=s}
C {lab_pin.sym} -20 800 0 0 {name=gMD lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=dMD lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=bMD lab=vdd}
T {raised source Md: its VSG lifts s by 0.3 to 0.45 V, so x and g clear vss; degenerates M1 to kappa_eff 0.42; narrowed with M1's current so s keeps its level} 140 780 0 0 0.15 0.15 {}

T {follower and its source} 900 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MLA l=20u w=9.5u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=sMLA lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=gMLA lab=bp_t}
C {lab_pin.sym} 920 30 0 1 {name=dMLA lab=p_ml}
C {lab_pin.sym} 920 0 0 1 {name=bMLA lab=vdd}
T {nineteen unit-T fingers: I_tau_l raised with a lowered and with C1, and a little more to win back the Q that h's corner costs} 1040 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MLB l=20u w=9.5u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=sMLB lab=p_ml}
C {lab_pin.sym} 880 200 0 0 {name=gMLB lab=bp_t}
C {lab_pin.sym} 920 230 0 1 {name=dMLB lab=x}
C {lab_pin.sym} 920 200 0 1 {name=bMLB lab=vdd}
T {stacked like M3, so the ratio holds over the corners} 1040 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MF l=1.76u w=7.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=sMF lab=x}
C {lab_pin.sym} 880 400 0 0 {name=gMF lab=g}
C {lab_pin.sym} 920 430 0 1 {name=dMF lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=bMF lab=x}
T {own n-well at x; 13 um2 of gate (four fingers of 1.85u x 1.76u). Its gate leakage flows through Mr and holds ls below g after release, where the replica has no such drop: at 26 um2 the release at code 63 and tt moved out by 18 mV, at 13 um2 by 11 mV, for about the same noise. W/L 4.2 grown with I_tau_l (19 Ml fingers), so VSG keeps g and out high enough for M2 at ff, 1.08 V, 70 C; drain at vss keeps VGD small} 1040 380 0 0 0.15 0.15 {}

T {level shifter} 1800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MLS l=300u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=dMLS lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=gMLS lab=out}
C {lab_pin.sym} 1820 30 0 1 {name=sMLS lab=ls}
C {lab_pin.sym} 1820 0 0 1 {name=bMLS lab=vss}
T {long and narrow: VGS of 0.4 to 0.55 V puts out far enough above s for M1 and M2; l = 200u squeezed M2 at fast_hot} 1940 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MLSS l=20u w=1.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=dMLSS lab=ls}
C {lab_pin.sym} 1780 200 0 0 {name=gMLSS lab=bn_ls}
C {lab_pin.sym} 1820 230 0 1 {name=sMLSS lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=bMLSS lab=vss}
T {six bn_ls units, 6 nA} 1940 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MRC l=34u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=sMRC lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=gMRC lab=bp_r}
C {lab_pin.sym} 1820 430 0 1 {name=dMRC lab=ls}
C {lab_pin.sym} 1820 400 0 1 {name=bMRC lab=vdd}
T {copy of MRP: puts into ls what MRB puts into ls_rep} 1940 380 0 0 0.15 0.15 {}

T {bias of Mr} 2700 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MRP l=34u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=sMRP lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=gMRP lab=bp_r}
C {lab_pin.sym} 2720 30 0 1 {name=dMRP lab=nb}
C {lab_pin.sym} 2720 0 0 1 {name=bMRP lab=vdd}
T {l = 34u, a little over a quarter bp_r unit (about 0.29 nA): with the push-pull core's larger Cb and lower a the DC loop is slower, and at l = 40u out was still 20.1 mV off its quiet level 100 ms after a 30 mVpp tone at tt, code 0; Mr and Ms now take 4.7% of omega0 Ca at fast_hot, code 0} 2840 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MRB l=5u w=1.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=dMRB lab=nb}
C {lab_pin.sym} 2680 200 0 0 {name=gMRB lab=vr}
C {lab_pin.sym} 2720 230 0 1 {name=sMRB lab=ls_rep}
C {lab_pin.sym} 2720 200 0 1 {name=bMRB lab=vss}
T {twelve Mr segments in parallel on the signal-free ls_rep: R = 12 x 12 n U_T / 0.29 nA, about 13 GOhm} 2840 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MRF l=200u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=dMRF lab=vdd}
C {lab_pin.sym} 2680 400 0 0 {name=gMRF lab=nb}
C {lab_pin.sym} 2720 430 0 1 {name=sMRF lab=vr}
C {lab_pin.sym} 2720 400 0 1 {name=bMRF lab=vss}
T {follower from nb drives vr, so MRB keeps its drain above its source; long, so its VGS is near 5 U_T at fast_hot (at l = 20u it was 2 U_T, MRB sat in triode at 12 mV and Mr fell to 5 GOhm)} 2840 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MRS l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=dMRS lab=vr}
C {lab_pin.sym} 2680 600 0 0 {name=gMRS lab=bn_ls}
C {lab_pin.sym} 2720 630 0 1 {name=sMRS lab=vss}
C {lab_pin.sym} 2720 600 0 1 {name=bMRS lab=vss}
T {one bn_ls unit for MRF} 2840 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 800 0 0 {name=CRB model=cap_cmim w=18e-6 l=18e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2700 770 0 0 {name=tCRB lab=nb}
C {lab_pin.sym} 2700 830 0 0 {name=bCRB lab=vss}
T {two units, 1 pF: dominant pole of the bias loop} 2740 800 0 0 0.15 0.15 {}

T {Mr, twelve unit segments from g to ls} 3600 -300 0 0 0.25 0.25 {}
T {each 0.15u x 5u, gate at vr; short, because their gate tunnelling into the chain pulled g 24 mV off ls at fast_hot when they were 20u long} 3600 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MR1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=dMR1 lab=g}
C {lab_pin.sym} 3580 0 0 0 {name=gMR1 lab=vr}
C {lab_pin.sym} 3620 30 0 1 {name=sMR1 lab=r1}
C {lab_pin.sym} 3620 0 0 1 {name=bMR1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=MR2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 120 0 1 {name=dMR2 lab=r1}
C {lab_pin.sym} 3580 150 0 0 {name=gMR2 lab=vr}
C {lab_pin.sym} 3620 180 0 1 {name=sMR2 lab=r2}
C {lab_pin.sym} 3620 150 0 1 {name=bMR2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MR3 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=dMR3 lab=r2}
C {lab_pin.sym} 3580 300 0 0 {name=gMR3 lab=vr}
C {lab_pin.sym} 3620 330 0 1 {name=sMR3 lab=r3}
C {lab_pin.sym} 3620 300 0 1 {name=bMR3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 450 0 0 {name=MR4 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 420 0 1 {name=dMR4 lab=r3}
C {lab_pin.sym} 3580 450 0 0 {name=gMR4 lab=vr}
C {lab_pin.sym} 3620 480 0 1 {name=sMR4 lab=r4}
C {lab_pin.sym} 3620 450 0 1 {name=bMR4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MR5 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=dMR5 lab=r4}
C {lab_pin.sym} 3580 600 0 0 {name=gMR5 lab=vr}
C {lab_pin.sym} 3620 630 0 1 {name=sMR5 lab=r5}
C {lab_pin.sym} 3620 600 0 1 {name=bMR5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 750 0 0 {name=MR6 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 720 0 1 {name=dMR6 lab=r5}
C {lab_pin.sym} 3580 750 0 0 {name=gMR6 lab=vr}
C {lab_pin.sym} 3620 780 0 1 {name=sMR6 lab=r6}
C {lab_pin.sym} 3620 750 0 1 {name=bMR6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MR7 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=dMR7 lab=r6}
C {lab_pin.sym} 3880 0 0 0 {name=gMR7 lab=vr}
C {lab_pin.sym} 3920 30 0 1 {name=sMR7 lab=r7}
C {lab_pin.sym} 3920 0 0 1 {name=bMR7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 150 0 0 {name=MR8 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 120 0 1 {name=dMR8 lab=r7}
C {lab_pin.sym} 3880 150 0 0 {name=gMR8 lab=vr}
C {lab_pin.sym} 3920 180 0 1 {name=sMR8 lab=r8}
C {lab_pin.sym} 3920 150 0 1 {name=bMR8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 300 0 0 {name=MR9 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=dMR9 lab=r8}
C {lab_pin.sym} 3880 300 0 0 {name=gMR9 lab=vr}
C {lab_pin.sym} 3920 330 0 1 {name=sMR9 lab=r9}
C {lab_pin.sym} 3920 300 0 1 {name=bMR9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 450 0 0 {name=MR10 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 420 0 1 {name=dMR10 lab=r9}
C {lab_pin.sym} 3880 450 0 0 {name=gMR10 lab=vr}
C {lab_pin.sym} 3920 480 0 1 {name=sMR10 lab=r10}
C {lab_pin.sym} 3920 450 0 1 {name=bMR10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=MR11 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 1 {name=dMR11 lab=r10}
C {lab_pin.sym} 3880 600 0 0 {name=gMR11 lab=vr}
C {lab_pin.sym} 3920 630 0 1 {name=sMR11 lab=r11}
C {lab_pin.sym} 3920 600 0 1 {name=bMR11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 750 0 0 {name=MR12 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 720 0 1 {name=dMR12 lab=r11}
C {lab_pin.sym} 3880 750 0 0 {name=gMR12 lab=vr}
C {lab_pin.sym} 3920 780 0 1 {name=sMR12 lab=ls}
C {lab_pin.sym} 3920 750 0 1 {name=bMR12 lab=vss}

T {replica at full current: it sets g_rep (= ls_rep) and out_rep for the settle hold} 0 1200 0 0 0.25 0.25 {}
T {Full current, because Mls's gate current is the same in MLSR whatever the branch carries; a quarter replica sat off by it at fast_hot.} 0 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M3RA l=20u w=12.5u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=sM3RA lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=gM3RA lab=bp_t}
C {lab_pin.sym} 20 1530 0 1 {name=dM3RA lab=p_m3r}
C {lab_pin.sym} 20 1500 0 1 {name=bM3RA lab=vdd}
T {carries M1's whole DC current (M3 and Mp together), with its gates at bp_t} 140 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M3RB l=20u w=12.5u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=sM3RB lab=p_m3r}
C {lab_pin.sym} -20 1700 0 0 {name=gM3RB lab=bp_t}
C {lab_pin.sym} 20 1730 0 1 {name=dM3RB lab=out_rep}
C {lab_pin.sym} 20 1700 0 1 {name=bM3RB lab=vdd}
T {lower half of the replica stack} 140 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M2R l=2u w=128u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=dM2R lab=out_rep}
C {lab_pin.sym} -20 1900 0 0 {name=gM2R lab=vc2}
C {lab_pin.sym} 20 1930 0 1 {name=sM2R lab=d1_rep}
C {lab_pin.sym} 20 1900 0 1 {name=bM2R lab=vss}
T {copy of M2} 140 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M1R l=8u w=6.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=dM1R lab=d1_rep}
C {lab_pin.sym} -20 2100 0 0 {name=gM1R lab=x_rep}
C {lab_pin.sym} 20 2130 0 1 {name=sM1R lab=s_rep}
C {lab_pin.sym} 20 2100 0 1 {name=bM1R lab=vss}
T {copy of M1} 140 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MDR l=2u w=13.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=sMDR lab=s_rep}
C {lab_pin.sym} -20 2300 0 0 {name=gMDR lab=vss}
C {lab_pin.sym} 20 2330 0 1 {name=dMDR lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=bMDR lab=vdd}
T {copy of MD} 140 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MLRA l=20u w=9.5u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=sMLRA lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=gMLRA lab=bp_t}
C {lab_pin.sym} 920 1530 0 1 {name=dMLRA lab=p_mlr}
C {lab_pin.sym} 920 1500 0 1 {name=bMLRA lab=vdd}
T {copy of MLA} 1040 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=MLRB l=20u w=9.5u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=sMLRB lab=p_mlr}
C {lab_pin.sym} 880 1700 0 0 {name=gMLRB lab=bp_t}
C {lab_pin.sym} 920 1730 0 1 {name=dMLRB lab=x_rep}
C {lab_pin.sym} 920 1700 0 1 {name=bMLRB lab=vdd}
T {copy of MLB} 1040 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=MFR l=1.76u w=7.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=sMFR lab=x_rep}
C {lab_pin.sym} 880 1900 0 0 {name=gMFR lab=ls_rep}
C {lab_pin.sym} 920 1930 0 1 {name=dMFR lab=vss}
C {lab_pin.sym} 920 1900 0 1 {name=bMFR lab=x_rep}
T {copy of MF, own n-well at x_rep; its gate at ls_rep, since Mr carries no DC and g sits at ls} 1040 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MLSR l=300u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=dMLSR lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=gMLSR lab=out_rep}
C {lab_pin.sym} 1820 1530 0 1 {name=sMLSR lab=ls_rep}
C {lab_pin.sym} 1820 1500 0 1 {name=bMLSR lab=vss}
T {copy of MLS} 1940 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MLSSR l=20u w=1.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=dMLSSR lab=ls_rep}
C {lab_pin.sym} 1780 1700 0 0 {name=gMLSSR lab=bn_ls}
C {lab_pin.sym} 1820 1730 0 1 {name=sMLSSR lab=vss}
C {lab_pin.sym} 1820 1700 0 1 {name=bMLSSR lab=vss}
T {copy of MLSS} 1940 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1900 0 0 {name=CR model=cap_cmim w=18e-6 l=18e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 1870 0 0 {name=tCR lab=out_rep}
C {lab_pin.sym} 1800 1930 0 0 {name=bCR lab=vss}
T {two units, 1 pF: dominant pole of the replica loop} 1840 1900 0 0 0.15 0.15 {}

T {cascode gate vc2} 2700 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1500 0 0 {name=M3BA l=20u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=sM3BA lab=vdd}
C {lab_pin.sym} 2680 1500 0 0 {name=gM3BA lab=bp_t}
C {lab_pin.sym} 2720 1530 0 1 {name=dM3BA lab=p_m3b}
C {lab_pin.sym} 2720 1500 0 1 {name=bM3BA lab=vdd}
T {six fingers: a quarter of M1's 25} 2840 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1700 0 0 {name=M3BB l=20u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1670 0 1 {name=sM3BB lab=p_m3b}
C {lab_pin.sym} 2680 1700 0 0 {name=gM3BB lab=bp_t}
C {lab_pin.sym} 2720 1730 0 1 {name=dM3BB lab=vc2}
C {lab_pin.sym} 2720 1700 0 1 {name=bM3BB lab=vdd}
T {a quarter of M3B} 2840 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1900 0 0 {name=M2B l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1870 0 1 {name=dM2B lab=vc2}
C {lab_pin.sym} 2680 1900 0 0 {name=gM2B lab=vc2}
C {lab_pin.sym} 2720 1930 0 1 {name=sM2B lab=sb}
C {lab_pin.sym} 2720 1900 0 1 {name=bM2B lab=vss}
T {dense diode, W/L 0.125, same gate area as before. It reaches moderate inversion at code 63, so vc2 rises with the code as fast as M1's VDSsat does, and at ff, 70 C, code 0 its VGS is 1.9 U_T, where the W/L 0.5 diode sat at 1 U_T and its drain term lifted d1 at the low codes only} 2840 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2100 0 0 {name=MDB l=2u w=10.35u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 1 {name=sMDB lab=sb}
C {lab_pin.sym} 2680 2100 0 0 {name=gMDB lab=vss}
C {lab_pin.sym} 2720 2130 0 1 {name=dMDB lab=vss}
C {lab_pin.sym} 2720 2100 0 1 {name=bMDB lab=vdd}
T {three MD fingers at a quarter of MD's current: sb sits below s by the offset that the denser M2B adds to vc2, which leaves at least 34 mV to M1 and to M2 at the twelve headroom points} 2840 2080 0 0 0.15 0.15 {}

T {settle switches} 3600 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1500 0 0 {name=MIP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=sMIP lab=vdd}
C {lab_pin.sym} 3580 1500 0 0 {name=gMIP lab=settle}
C {lab_pin.sym} 3620 1530 0 1 {name=dMIP lab=settle_n}
C {lab_pin.sym} 3620 1500 0 1 {name=bMIP lab=vdd}
T {inverter for the pMOS switch gates; long, so it draws little while settle moves} 3740 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1700 0 0 {name=MIN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1670 0 1 {name=dMIN lab=settle_n}
C {lab_pin.sym} 3580 1700 0 0 {name=gMIN lab=settle}
C {lab_pin.sym} 3620 1730 0 1 {name=sMIN lab=vss}
C {lab_pin.sym} 3620 1700 0 1 {name=bMIN lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1900 0 0 {name=MS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1870 0 1 {name=sMS lab=ls_rep}
C {lab_pin.sym} 3580 1900 0 0 {name=gMS lab=settle_n}
C {lab_pin.sym} 3620 1930 0 1 {name=dMS lab=g}
C {lab_pin.sym} 3620 1900 0 1 {name=bMS lab=vdd}
T {Ms: pMOS with its gate at vdd when off, so its off conductance on g is far below Mr's} 3740 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1900 0 0 {name=MS2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1870 0 1 {name=dMS2 lab=ls}
C {lab_pin.sym} 4280 1900 0 0 {name=gMS2 lab=settle}
C {lab_pin.sym} 4320 1930 0 1 {name=sMS2 lab=ls_rep}
C {lab_pin.sym} 4320 1900 0 1 {name=bMS2 lab=vss}
T {MS2 ties ls to ls_rep while settle is high, so MLS and MLSR drive one node and out_rep, which sets the held out, carries half of their mismatch, the same half that moves the core's own level at release: the release shift's spread at tt, code 7, fell from 6.2 to 3.2 mV (doc/records/release_variants.txt). An nMOS with its gate at vdd, because it must short two follower outputs of about 24 MOhm each; long, so that while off it passes little of ls's signal into ls_rep, which biases Mr} 4440 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2100 0 0 {name=MON l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2070 0 1 {name=dMON lab=out}
C {lab_pin.sym} 3580 2100 0 0 {name=gMON lab=settle}
C {lab_pin.sym} 3620 2130 0 1 {name=sMON lab=out_rep}
C {lab_pin.sym} 3620 2100 0 1 {name=bMON lab=vss}
T {Mo: transmission gate holds out at out_rep while settle is high} 3740 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2300 0 0 {name=MOP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2270 0 1 {name=sMOP lab=out_rep}
C {lab_pin.sym} 3580 2300 0 0 {name=gMOP lab=settle_n}
C {lab_pin.sym} 3620 2330 0 1 {name=dMOP lab=out}
C {lab_pin.sym} 3620 2300 0 1 {name=bMOP lab=vdd}

T {capacitors, one unit cap_cmim 18u x 18u (0.489 pF) except C2} 0 2600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=78 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=tC1 lab=in}
C {lab_pin.sym} 0 2830 0 0 {name=bC1 lab=x}
T {38.1 pF: C1 / C2eff near 39, raised to make up the loss 1 / (1 + x^2 (C_O / C2 - 1)) near f0 and the part of Mp's current that leads x below h's corner} 40 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 2800 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=41 spiceprefix=X}
C {lab_pin.sym} 700 2770 0 0 {name=tCB lab=x}
C {lab_pin.sym} 700 2830 0 0 {name=bCB lab=g}
T {Cb 20.1 pF with Ca: a = 0.045, so Mf's share of the second harmonic falls with it} 740 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2800 0 0 {name=CA model=cap_cmim w=18e-6 l=18e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=tCA lab=out}
C {lab_pin.sym} 1400 2830 0 0 {name=bCA lab=g}
T {Ca 0.98 pF} 1440 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2800 0 0 {name=C2 model=cap_cmim w=6.8e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 0 {name=tC2 lab=out}
C {lab_pin.sym} 2100 2830 0 0 {name=bC2 lab=x}
T {70 fF: Ca and Cb in series add 0.91 pF to C2eff} 2140 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2800 0 0 {name=CW model=cap_cmim w=18e-6 l=18e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 2800 2770 0 0 {name=tCW lab=x}
C {lab_pin.sym} 2800 2830 0 0 {name=bCW lab=vss}
T {2.9 pF} 2840 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 2800 0 0 {name=CL model=cap_cmim w=18e-6 l=18e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 3500 2770 0 0 {name=tCL lab=out}
C {lab_pin.sym} 3500 2830 0 0 {name=bCL lab=vss}
T {7.8 pF, at least 7.5 pF for noise} 3540 2800 0 0 0.15 0.15 {}

T {wire loads from the extraction of the drawn core (every wiring capacitor on the net, lumped to vss)} 0 3100 0 0 0.25 0.25 {}
C {capa.sym} 0 3300 0 0 {name=CPX value=2.32p m=1}
C {lab_pin.sym} 0 3270 0 0 {name=tCPX lab=x}
C {lab_pin.sym} 0 3330 0 0 {name=bCPX lab=vss}
T {x wiring and MF's well} 40 3300 0 0 0.15 0.15 {}
C {capa.sym} 700 3300 0 0 {name=CPG value=0.49p m=1}
C {lab_pin.sym} 700 3270 0 0 {name=tCPG lab=g}
C {lab_pin.sym} 700 3330 0 0 {name=bCPG lab=vss}
T {g wiring} 740 3300 0 0 0.15 0.15 {}
C {capa.sym} 1400 3300 0 0 {name=CPO value=0.71p m=1}
C {lab_pin.sym} 1400 3270 0 0 {name=tCPO lab=out}
C {lab_pin.sym} 1400 3330 0 0 {name=bCPO lab=vss}
T {out wiring} 1440 3300 0 0 0.15 0.15 {}
C {capa.sym} 2100 3300 0 0 {name=CPS value=0.35p m=1}
C {lab_pin.sym} 2100 3270 0 0 {name=tCPS lab=s}
C {lab_pin.sym} 2100 3330 0 0 {name=bCPS lab=vss}
T {s wiring} 2140 3300 0 0 0.15 0.15 {}

T {push-pull source Mp on h} 4500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPA l=20u w=6.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=dMPA lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=gMPA lab=h}
C {lab_pin.sym} 4520 30 0 1 {name=sMPA lab=p_mp}
C {lab_pin.sym} 4520 0 0 1 {name=bMPA lab=vdd}
T {thirteen unit-T fingers against M3's twelve: I_p / I_M1 = f = 0.52, so f (kappa_p c)^2 = kappa_eff^2 with kappa_p 0.66 and c 0.87} 4640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 200 0 0 {name=MPB l=20u w=6.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=dMPB lab=p_mp}
C {lab_pin.sym} 4480 200 0 0 {name=gMPB lab=h}
C {lab_pin.sym} 4520 230 0 1 {name=sMPB lab=out}
C {lab_pin.sym} 4520 200 0 1 {name=bMPB lab=vdd}
T {stacked like M3, so f holds over the corners} 4640 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4500 400 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=61 spiceprefix=X}
C {lab_pin.sym} 4500 370 0 0 {name=tCC lab=x}
C {lab_pin.sym} 4500 430 0 0 {name=bCC lab=h}
T {Cc 29.8 pF: c = Cc / C_h about 0.87} 4540 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4500 600 0 0 {name=CH model=cap_cmim w=18e-6 l=18e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 4500 570 0 0 {name=tCH lab=h}
C {lab_pin.sym} 4500 630 0 0 {name=bCH lab=vdd}
T {Ch 2.9 pF: with Cc and Mp's gate, 34 pF on h, so Mp's gate leakage through Rh moves I_p by under 5% at fast_hot} 4540 600 0 0 0.15 0.15 {}
T {Rh: two pMOS segments from bp_t to h, biased like the DAC's filter resistor} 5400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=MHC l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=dMHC lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=gMHC lab=bp_t}
C {lab_pin.sym} 5420 30 0 1 {name=sMHC lab=hk}
C {lab_pin.sym} 5420 0 0 1 {name=bMHC lab=vdd}
T {one unit-T from bp_t: the bias tracks the code, so the corner of h stays near f0 / 12} 5540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=MHN l=200u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=dMHN lab=hn}
C {lab_pin.sym} 5380 200 0 0 {name=gMHN lab=hn}
C {lab_pin.sym} 5420 230 0 1 {name=sMHN lab=vss}
C {lab_pin.sym} 5420 200 0 1 {name=bMHN lab=vss}
T {mirror for the bias, W/L 1/670 and cascoded by MHNK and MHK. At w=0.15u l=40u the diode sat at VGS = VDS = 42 mV (1.4 U_T) at fast_hot, code 0, so it carried 0.76 of its saturated current while MHM at 0.95 V did not, and MHM sank 1.5 times the unit} 5540 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MHM l=200u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=dMHM lab=hm}
C {lab_pin.sym} 5380 400 0 0 {name=gMHM lab=hn}
C {lab_pin.sym} 5420 430 0 1 {name=sMHM lab=vss}
C {lab_pin.sym} 5420 400 0 1 {name=bMHM lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 200 0 0 {name=MHNK l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=dMHNK lab=hk}
C {lab_pin.sym} 4880 200 0 0 {name=gMHNK lab=hk}
C {lab_pin.sym} 4920 230 0 1 {name=sMHNK lab=hn}
C {lab_pin.sym} 4920 200 0 1 {name=bMHNK lab=vss}
T {diode over MHN: holds MHM's drain hm at hn, so both see the same VDS} 4700 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 400 0 0 {name=MHK l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 370 0 1 {name=dMHK lab=hg}
C {lab_pin.sym} 4880 400 0 0 {name=gMHK lab=hk}
C {lab_pin.sym} 4920 430 0 1 {name=sMHK lab=hm}
C {lab_pin.sym} 4920 400 0 1 {name=bMHK lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 600 0 0 {name=MHD1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 570 0 1 {name=dMHD1 lab=vdd}
C {lab_pin.sym} 5380 600 0 0 {name=gMHD1 lab=hr}
C {lab_pin.sym} 5420 630 0 1 {name=sMHD1 lab=hr}
C {lab_pin.sym} 5420 600 0 1 {name=bMHD1 lab=vdd}
T {unit-T diode at the unit current: hr sits at bp_t} 5540 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 800 0 0 {name=MHD2 l=5u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 770 0 1 {name=dMHD2 lab=hr}
C {lab_pin.sym} 5380 800 0 0 {name=gMHD2 lab=hg}
C {lab_pin.sym} 5420 830 0 1 {name=sMHD2 lab=hg}
C {lab_pin.sym} 5420 800 0 1 {name=bMHD2 lab=vdd}
T {twenty fingers of the segments' 0.5u, so the narrow-width shift is the same in both; W/L 2 keeps it in weak inversion at code 63, where Rh would otherwise rise with the code} 5540 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 0 0 0 {name=MH1 l=5u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=dMH1 lab=bp_t}
C {lab_pin.sym} 6280 0 0 0 {name=gMH1 lab=hg}
C {lab_pin.sym} 6320 30 0 1 {name=sMH1 lab=h1}
C {lab_pin.sym} 6320 0 0 1 {name=bMH1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 200 0 0 {name=MH2 l=5u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 170 0 1 {name=dMH2 lab=h1}
C {lab_pin.sym} 6280 200 0 0 {name=gMH2 lab=hg}
C {lab_pin.sym} 6320 230 0 1 {name=sMH2 lab=h}
C {lab_pin.sym} 6320 200 0 1 {name=bMH2 lab=vdd}
T {two segments of W/L 1 against MHD2's 2: Rh is about 5 U_T / I_unit at every code and corner. Two wide segments instead of four narrow ones, because their drain junctions leak into h at fast_hot and count in the same bound as Mp's gate} 6440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 800 0 0 {name=MHS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 770 0 1 {name=dMHS lab=bp_t}
C {lab_pin.sym} 6280 800 0 0 {name=gMHS lab=settle_n}
C {lab_pin.sym} 6320 830 0 1 {name=sMHS lab=h}
C {lab_pin.sym} 6320 800 0 1 {name=bMHS lab=vdd}
T {ties h to bp_t while settle is high, because Rh alone would settle in seconds; minimum size for its off leakage} 6440 780 0 0 0.15 0.15 {}
