v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {peal4c C4 core, code 7 currents: I_tau_h 40 nA, I_tau_l 8 nA} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -355 0 0 {name=p9 lab=ls}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=bp_t}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=bn_ls}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=bp_r}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=settle}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}

T {amplifier} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3A l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1M3A lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2M3A lab=bp_t}
C {lab_pin.sym} 20 30 0 1 {name=l3M3A lab=p1}
C {lab_pin.sym} 20 0 0 1 {name=l4M3A lab=vdd}
T {five units, each with the W/L of 4 unit-T at twice the length for flicker: about 4 nA per DAC unit; M3R and M3CB copy one unit} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 0 0 0 {name=M3B l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -30 0 1 {name=l1M3B lab=vdd}
C {lab_pin.sym} -270 0 0 0 {name=l2M3B lab=bp_t}
C {lab_pin.sym} -230 30 0 1 {name=l3M3B lab=p1}
C {lab_pin.sym} -230 0 0 1 {name=l4M3B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M3E l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l1M3E lab=vdd}
C {lab_pin.sym} -520 0 0 0 {name=l2M3E lab=bp_t}
C {lab_pin.sym} -480 30 0 1 {name=l3M3E lab=p1}
C {lab_pin.sym} -480 0 0 1 {name=l4M3E lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 0 0 0 {name=M3D l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -730 -30 0 1 {name=l1M3D lab=vdd}
C {lab_pin.sym} -770 0 0 0 {name=l2M3D lab=bp_t}
C {lab_pin.sym} -730 30 0 1 {name=l3M3D lab=p1}
C {lab_pin.sym} -730 0 0 1 {name=l4M3D lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 0 0 0 {name=M3F l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l1M3F lab=vdd}
C {lab_pin.sym} -1020 0 0 0 {name=l2M3F lab=bp_t}
C {lab_pin.sym} -980 30 0 1 {name=l3M3F lab=p1}
C {lab_pin.sym} -980 0 0 1 {name=l4M3F lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M3C l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=p1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=out}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {cascode for A0 above 70 dB; density as MCD} 40 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vc2}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {long cascode for A0; gate from the MB2 replica} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M1A l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=d1}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=x}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {four units of W/L 1/800: x near 0.33 V, in moderate inversion for a wider linear range; 288 um2 for flicker} 40 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M1B l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l13b lab=d1}
C {lab_pin.sym} -20 550 0 0 {name=l14b lab=x}
C {lab_pin.sym} 20 580 0 1 {name=l15b lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l16b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M1C l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13c lab=d1}
C {lab_pin.sym} -20 650 0 0 {name=l14c lab=x}
C {lab_pin.sym} 20 680 0 1 {name=l15c lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l16c lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=M1D l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l13d lab=d1}
C {lab_pin.sym} 180 650 0 0 {name=l14d lab=x}
C {lab_pin.sym} 220 680 0 1 {name=l15d lab=vss}
C {lab_pin.sym} 220 650 0 1 {name=l16d lab=vss}

T {feedback follower and its source} 600 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MLA l=40u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17MLA lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l18MLA lab=bp_t}
C {lab_pin.sym} 620 -120 0 1 {name=l19MLA lab=x}
C {lab_pin.sym} 620 -150 0 1 {name=l20MLA lab=vdd}
T {four long units, 160 um2 in all for flicker: I_tau_h / I_tau_l sets Q; MLR and MNP copy all of them} 640 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -150 0 0 {name=MLB l=40u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -180 0 1 {name=l17MLB lab=vdd}
C {lab_pin.sym} 830 -150 0 0 {name=l18MLB lab=bp_t}
C {lab_pin.sym} 870 -120 0 1 {name=l19MLB lab=x}
C {lab_pin.sym} 870 -150 0 1 {name=l20MLB lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=MLC l=40u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l17MLC lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l18MLC lab=bp_t}
C {lab_pin.sym} 1120 -120 0 1 {name=l19MLC lab=x}
C {lab_pin.sym} 1120 -150 0 1 {name=l20MLC lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -150 0 0 {name=MLD l=40u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 1 {name=l17MLD lab=vdd}
C {lab_pin.sym} 1330 -150 0 0 {name=l18MLD lab=bp_t}
C {lab_pin.sym} 1370 -120 0 1 {name=l19MLD lab=x}
C {lab_pin.sym} 1370 -150 0 1 {name=l20MLD lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MFA l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21MFA lab=x}
C {lab_pin.sym} 580 150 0 0 {name=l22MFA lab=g}
C {lab_pin.sym} 620 180 0 1 {name=l23MFA lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l24MFA lab=x}
T {four units in their own n-well at x; W/L 1.25 each for a low VSG, 80 um2 for flicker, width kept at 20 um because gate tunnelling into g scales with it; drain at vss keeps VGD small} 640 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MFB l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l21MFB lab=x}
C {lab_pin.sym} 580 250 0 0 {name=l22MFB lab=g}
C {lab_pin.sym} 620 280 0 1 {name=l23MFB lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l24MFB lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MFC l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l21MFC lab=x}
C {lab_pin.sym} 580 350 0 0 {name=l22MFC lab=g}
C {lab_pin.sym} 620 380 0 1 {name=l23MFC lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l24MFC lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MFD l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l21MFD lab=x}
C {lab_pin.sym} 580 450 0 0 {name=l22MFD lab=g}
C {lab_pin.sym} 620 480 0 1 {name=l23MFD lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l24MFD lab=x}

T {attenuator and level shifter} 1200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MLS l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=ls}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {follower from out; 27 nA per square for the largest VGS at fast_hot} 1240 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MLSS l=20u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=ls}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=bn_ls}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
T {four bn_ls units, 4 nA} 1240 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CA model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=l38 lab=g}
T {0.48 pF: a = CA / (CA + CB) = 0.07} 1620 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=CB model=cap_cmim w=63.7e-6 l=63.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1600 180 0 0 {name=l40 lab=g}
T {6.1 pF plus MF's gate to its well} 1620 170 0 0 0.15 0.15 {}

T {DC hold of g} 2000 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MRP l=10u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=bp_r}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vdd}
T {a quarter bp_r unit: 0.25 nA} 2040 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MRB l=100u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 1980 150 0 0 {name=l46 lab=vr}
C {lab_pin.sym} 2020 180 0 1 {name=l47 lab=ls}
C {lab_pin.sym} 2020 150 0 1 {name=l48 lab=vss}
T {fifty MR segments as fingers, source at ls; held saturated by MRF, because as a diode it would sit near 1 UT} 2040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MRF l=200u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l45f lab=vdd}
C {lab_pin.sym} 1680 150 0 0 {name=l46f lab=nb}
C {lab_pin.sym} 1720 180 0 1 {name=l47f lab=vr}
C {lab_pin.sym} 1720 150 0 1 {name=l48f lab=vss}
T {follower closes the bias loop; dense, so MRB keeps 3 UT across it at fast_hot} 1740 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MRS l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l45s lab=vr}
C {lab_pin.sym} 1680 300 0 0 {name=l46s lab=bn_ls}
C {lab_pin.sym} 1720 330 0 1 {name=l47s lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l48s lab=vss}
T {one bn_ls unit} 1740 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 450 0 0 {name=CRB model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 420 0 0 {name=l45c lab=nb}
C {lab_pin.sym} 1700 480 0 0 {name=l46c lab=vss}
T {0.2 pF: dominant pole of the bias loop} 1720 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MR1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=lr0a lab=g}
C {lab_pin.sym} 2280 300 0 0 {name=lr0b lab=vr}
C {lab_pin.sym} 2320 330 0 1 {name=lr0c lab=r1}
C {lab_pin.sym} 2320 300 0 1 {name=lr0d lab=vss}
T {eight segments in series at MRB's gate: 8 UT / 10 pA, about 20 GOhm, corner near 1 Hz on CA + CB} 2340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MR2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=lr1a lab=r1}
C {lab_pin.sym} 2280 400 0 0 {name=lr1b lab=vr}
C {lab_pin.sym} 2320 430 0 1 {name=lr1c lab=r2}
C {lab_pin.sym} 2320 400 0 1 {name=lr1d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MR3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=lr2a lab=r2}
C {lab_pin.sym} 2280 500 0 0 {name=lr2b lab=vr}
C {lab_pin.sym} 2320 530 0 1 {name=lr2c lab=r3}
C {lab_pin.sym} 2320 500 0 1 {name=lr2d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MR4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=lr3a lab=r3}
C {lab_pin.sym} 2280 600 0 0 {name=lr3b lab=vr}
C {lab_pin.sym} 2320 630 0 1 {name=lr3c lab=r4}
C {lab_pin.sym} 2320 600 0 1 {name=lr3d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MR5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=lr4a lab=r4}
C {lab_pin.sym} 2280 700 0 0 {name=lr4b lab=vr}
C {lab_pin.sym} 2320 730 0 1 {name=lr4c lab=r5}
C {lab_pin.sym} 2320 700 0 1 {name=lr4d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MR6 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=lr5a lab=r5}
C {lab_pin.sym} 2280 800 0 0 {name=lr5b lab=vr}
C {lab_pin.sym} 2320 830 0 1 {name=lr5c lab=r6}
C {lab_pin.sym} 2320 800 0 1 {name=lr5d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MR7 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=lr6a lab=r6}
C {lab_pin.sym} 2280 900 0 0 {name=lr6b lab=vr}
C {lab_pin.sym} 2320 930 0 1 {name=lr6c lab=r7}
C {lab_pin.sym} 2320 900 0 1 {name=lr6d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MR8 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=lr7a lab=r7}
C {lab_pin.sym} 2280 1000 0 0 {name=lr7b lab=vr}
C {lab_pin.sym} 2320 1030 0 1 {name=lr7c lab=ls}
C {lab_pin.sym} 2320 1000 0 1 {name=lr7d lab=vss}

T {settle switches} 2600 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l54 lab=settle}
C {lab_pin.sym} 2620 30 0 1 {name=l55 lab=settle_n}
C {lab_pin.sym} 2620 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l57 lab=settle_n}
C {lab_pin.sym} 2580 150 0 0 {name=l58 lab=settle}
C {lab_pin.sym} 2620 180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2620 150 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MS1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=g}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=settle}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=sm}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=vss}
T {T-switch: sm sits at ls while off, so MS1 sees no VDS} 3040 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MS2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l65 lab=sm}
C {lab_pin.sym} 2980 150 0 0 {name=l66 lab=settle}
C {lab_pin.sym} 3020 180 0 1 {name=l67 lab=g_rep}
C {lab_pin.sym} 3020 150 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MST l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l69 lab=sm}
C {lab_pin.sym} 2980 300 0 0 {name=l70 lab=settle_n}
C {lab_pin.sym} 3020 330 0 1 {name=l71 lab=ls}
C {lab_pin.sym} 3020 300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=MO l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l73 lab=out}
C {lab_pin.sym} 2980 450 0 0 {name=l74 lab=settle}
C {lab_pin.sym} 3020 480 0 1 {name=l75 lab=out_rep}
C {lab_pin.sym} 3020 450 0 1 {name=l76 lab=vss}
T {holds out at the replica level during settle} 3040 470 0 0 0.15 0.15 {}

T {replica: one unit of M1 at a quarter current; MF and the level shifter at full current} 0 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M3R l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=bp_t}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=x_rep}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vdd}
T {one M3 unit} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MLR l=40u w=4.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l82 lab=bp_t}
C {lab_pin.sym} 420 1030 0 1 {name=l83 lab=x_rep}
C {lab_pin.sym} 420 1000 0 1 {name=l84 lab=vdd}
T {copy of ML} 440 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M1R l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l85 lab=x_rep}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=x_rep}
C {lab_pin.sym} 20 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l88 lab=vss}
T {one M1 unit as a diode: x_rep is x's level} 40 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MFR l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l89 lab=x_rep}
C {lab_pin.sym} 380 1300 0 0 {name=l90 lab=g_rep}
C {lab_pin.sym} 420 1330 0 1 {name=l91 lab=g_rep}
C {lab_pin.sym} 420 1300 0 1 {name=l92 lab=x_rep}
T {copy of MF at full I_tau_l, as a diode: g_rep is g's level} 440 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MNP l=40u w=4.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l94 lab=bp_t}
C {lab_pin.sym} 820 1030 0 1 {name=l95 lab=nd}
C {lab_pin.sym} 820 1000 0 1 {name=l96 lab=vdd}
T {copy of ML, turned into a sink} 840 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MND l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l97 lab=nd}
C {lab_pin.sym} 780 1300 0 0 {name=l98 lab=nd}
C {lab_pin.sym} 820 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNS l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l101 lab=g_rep}
C {lab_pin.sym} 1180 1300 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 1220 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l104 lab=vss}
T {takes MFR's current out of g_rep} 1240 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MLSSR l=20u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l105 lab=g_rep}
C {lab_pin.sym} 1580 1300 0 0 {name=l106 lab=bn_ls}
C {lab_pin.sym} 1620 1330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l108 lab=vss}
T {copy of MLSS} 1640 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MLSP l=10u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l110 lab=bp_r}
C {lab_pin.sym} 2020 1030 0 1 {name=l111 lab=out_rep}
C {lab_pin.sym} 2020 1000 0 1 {name=l112 lab=vdd}
T {four bp_r units, 4 nA, as MLSSR} 2040 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MLSR l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l113 lab=out_rep}
C {lab_pin.sym} 1980 1300 0 0 {name=l114 lab=out_rep}
C {lab_pin.sym} 2020 1330 0 1 {name=l115 lab=g_rep}
C {lab_pin.sym} 2020 1300 0 1 {name=l116 lab=vss}
T {copy of MLS as a diode} 2040 1320 0 0 0.15 0.15 {}

T {cascode gate lines, a quarter current each} 2600 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=M3CB l=40u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l122 lab=bp_t}
C {lab_pin.sym} 2620 1030 0 1 {name=l123 lab=vc2}
C {lab_pin.sym} 2620 1000 0 1 {name=l124 lab=vdd}
T {one M3 unit} 2640 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1150 0 0 {name=MB2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1120 0 1 {name=l125 lab=vc2}
C {lab_pin.sym} 2580 1150 0 0 {name=l126 lab=vc2}
C {lab_pin.sym} 2620 1180 0 1 {name=l127 lab=d1b}
C {lab_pin.sym} 2620 1150 0 1 {name=l128 lab=vss}
T {M2 / 4: d1b is M1's drain level} 2640 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MB1 l=300u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l129 lab=d1b}
C {lab_pin.sym} 2580 1300 0 0 {name=l130 lab=vc2}
C {lab_pin.sym} 2620 1330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2620 1300 0 1 {name=l132 lab=vss}
T {W/L 1/80 of MB2: M1 gets about 0.2 V, which keeps A0 above 70 dB} 2640 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MCS l=22u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3180 1000 0 0 {name=l134 lab=vcp}
C {lab_pin.sym} 3220 1030 0 1 {name=l135 lab=pc}
C {lab_pin.sym} 3220 1000 0 1 {name=l136 lab=vdd}
T {W/L 1/150 of MCD: M3's VSD about 5 UT} 3240 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1150 0 0 {name=MCD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1120 0 1 {name=l137 lab=pc}
C {lab_pin.sym} 3180 1150 0 0 {name=l138 lab=vcp}
C {lab_pin.sym} 3220 1180 0 1 {name=l139 lab=vcp}
C {lab_pin.sym} 3220 1150 0 1 {name=l140 lab=vdd}
T {M3C / 4} 3240 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=M1X l=240u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l141 lab=vcp}
C {lab_pin.sym} 3180 1300 0 0 {name=l142 lab=x_rep}
C {lab_pin.sym} 3220 1330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3220 1300 0 1 {name=l144 lab=vss}
T {one M1 unit at x_rep: I_tau_h / 4} 3240 1320 0 0 0.15 0.15 {}

T {capacitors} 0 1600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C1 model=cap_cmim w=89e-6 l=89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l145 lab=in}
C {lab_pin.sym} 0 1830 0 0 {name=l146 lab=x}
T {12 pF} 20 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=C2 model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l147 lab=out}
C {lab_pin.sym} 300 1830 0 0 {name=l148 lab=x}
T {0.05 pF: CA and CB in series add 0.45 pF} 320 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CW model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l149 lab=x}
C {lab_pin.sym} 600 1830 0 0 {name=l150 lab=vss}
T {3 pF} 620 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CL model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l151 lab=out}
C {lab_pin.sym} 900 1830 0 0 {name=l152 lab=vss}
T {3 pF: small C_O for a wider linear range of M1} 920 1820 0 0 0.15 0.15 {}

T {wire estimates until layout} 1300 1600 0 0 0.25 0.25 {}
C {capa.sym} 1300 1800 0 0 {name=CPX value=50f m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l153 lab=x}
C {lab_pin.sym} 1300 1830 0 0 {name=l154 lab=vss}
T {x wiring and MF's well} 1320 1820 0 0 0.15 0.15 {}
C {capa.sym} 1600 1800 0 0 {name=CPG value=10f m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l155 lab=g}
C {lab_pin.sym} 1600 1830 0 0 {name=l156 lab=vss}
C {capa.sym} 1900 1800 0 0 {name=CPO value=30f m=1}
C {lab_pin.sym} 1900 1770 0 0 {name=l157 lab=out}
C {lab_pin.sym} 1900 1830 0 0 {name=l158 lab=vss}
