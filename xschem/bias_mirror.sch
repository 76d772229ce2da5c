v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {peal4c bias: 5 nA reference; a unit is 1 nA in pMOS w=1u l=10u and in nMOS w=0.3u l=20u} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=test_en}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=bp_ref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=bn_ls}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=bp_r}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=bp_buf}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}

T {reference diode} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=10u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {five units for the 5 nA reference} 40 20 0 0 0.15 0.15 {}

T {level-shifter sink line bn_ls} 500 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=bn_ls}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {one unit, 1 nA; no cascode, because a cascode gate taken from bn_ls would let the loop rest at zero} 540 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l13 lab=bn_ls}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=bn_ls}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l16 lab=vss}
T {nMOS unit diode: 1 nA per w=0.3u l=20u, dense enough that VGS is above 4 UT} 540 320 0 0 0.15 0.15 {}

T {DAC reference line bp_ref} 1000 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=10u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=bp_ref}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=bp_ref}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
T {pMOS diode of five units at 5 nA: 1 nA per w=1u l=10u} 1040 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MN2C l=20u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l21 lab=bp_ref}
C {lab_pin.sym} 980 150 0 0 {name=l22 lab=bn_casc}
C {lab_pin.sym} 1020 180 0 1 {name=l23 lab=nc2}
C {lab_pin.sym} 1020 150 0 1 {name=l24 lab=vss}
T {cascode} 1040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN2 l=20u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=nc2}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=bn_ls}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vss}
T {five units, 5 nA} 1040 320 0 0 0.15 0.15 {}

T {MOS-resistor and replica line bp_r} 1500 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=bp_r}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=bp_r}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vdd}
T {pMOS unit diode: 1 nA per w=1u l=10u} 1540 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MN3C l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l33 lab=bp_r}
C {lab_pin.sym} 1480 150 0 0 {name=l34 lab=bn_casc}
C {lab_pin.sym} 1520 180 0 1 {name=l35 lab=nc3}
C {lab_pin.sym} 1520 150 0 1 {name=l36 lab=vss}
T {cascode} 1540 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=nc3}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=bn_ls}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vss}
T {one unit, 1 nA} 1540 320 0 0 0.15 0.15 {}

T {cascode gate lines} 2000 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=bn_casc}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vdd}
T {one unit, 1 nA} 2040 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=bn_casc}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=bn_casc}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=nc4}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {two unit diodes in series: the cascodes put one unit VGS on MN2 and MN3, as on MN1} 2040 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MN4B l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l47b lab=nc4}
C {lab_pin.sym} 1980 450 0 0 {name=l46b lab=nc4}
C {lab_pin.sym} 2020 480 0 1 {name=l48b lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l49b lab=vss}

T {buffer bias, test mode only} 3000 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 -150 0 0 {name=l58 lab=test_en}
C {lab_pin.sym} 3020 -120 0 1 {name=l59 lab=bp_buf}
C {lab_pin.sym} 3020 -150 0 1 {name=l60 lab=vdd}
T {holds bp_buf at vdd while test mode is off} 3040 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=bp_buf}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=bp_buf}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=vdd}
T {buffer unit diode, 2u/1u like each finger of test_buf's M7} 3040 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MN6S l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l65 lab=bp_buf}
C {lab_pin.sym} 2980 150 0 0 {name=l66 lab=test_en}
C {lab_pin.sym} 3020 180 0 1 {name=l67 lab=nc6}
C {lab_pin.sym} 3020 150 0 1 {name=l68 lab=vss}
T {enable switch; narrow, it passes at most 45 nA} 3040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MN6C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l69 lab=nc6}
C {lab_pin.sym} 2980 300 0 0 {name=l70 lab=bn_casc}
C {lab_pin.sym} 3020 330 0 1 {name=l71 lab=nd6}
C {lab_pin.sym} 3020 300 0 1 {name=l72 lab=vss}
T {cascode, a copy of MN6: it gives MN6 about the VDS of MN1, so the ratio holds over the corners (uncascoded it spread by 38%)} 3040 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l73 lab=nd6}
C {lab_pin.sym} 2980 450 0 0 {name=l74 lab=bn_ls}
C {lab_pin.sym} 3020 480 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3020 450 0 1 {name=l76 lab=vss}
T {37 to 44 nA from the 1 nA unit: short and wide for 8 um2 of gate on bn_ls and bn_casc, the ratio set by simulation} 3040 470 0 0 0.15 0.15 {}
