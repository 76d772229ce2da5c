v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {peal4c tuning DAC with the bp_t filter} 0 -420 0 0 0.3 0.3 {}
T {junction areas are left at zero so the kit's sg13_lv subcircuits compute as, ad, ps and pd} 0 -380 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=bp_ref}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=code5}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=code4}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=code3}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=code2}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=code1}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=code0}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=settle}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=bp_t}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}

T {mirror units on bp_ref} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MUB l=10u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bp_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=drain_base}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {base, three unit fingers, always on} 40 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MU0 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bp_ref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=drain0}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {one unit, 1 nA at bp_ref} 340 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MU1 l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bp_ref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=drain1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {2 unit fingers} 640 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MU2 l=10u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=bp_ref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=drain2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {4 unit fingers} 940 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU3 l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=bp_ref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=drain3}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {8 unit fingers} 1240 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MU4 l=10u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=bp_ref}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=drain4}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {16 unit fingers} 1540 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MU5 l=10u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=bp_ref}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=drain5}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {32 unit fingers, 320 um2 puts its sigma near 0.1 unit} 1840 20 0 0 0.15 0.15 {}

T {series switches, on when the gate is low} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSB l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=drain_base}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=sum}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=vdd}
T {always on, gives the base branch the same drain as the others} 40 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MS0 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=drain0}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=code0_n}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=sum}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=vdd}
T {l=20u for about 1.5 pA per finger when off at fast_hot} 340 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=drain1}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=code1_n}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=sum}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
T {one finger} 640 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=drain2}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=code2_n}
C {lab_pin.sym} 920 230 0 1 {name=l43 lab=sum}
C {lab_pin.sym} 920 200 0 1 {name=l44 lab=vdd}
T {one finger, 4 nA} 940 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS3 l=20u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=drain3}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=code3_n}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=sum}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vdd}
T {4 nA per finger from here up} 1240 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MS4 l=20u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l49 lab=drain4}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=code4_n}
C {lab_pin.sym} 1520 230 0 1 {name=l51 lab=sum}
C {lab_pin.sym} 1520 200 0 1 {name=l52 lab=vdd}
T {4 fingers} 1540 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MS5 l=20u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=drain5}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=code5_n}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=sum}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vdd}
T {8 fingers, 4 nA each as in MS2 to MS4} 1840 220 0 0 0.15 0.15 {}

T {inverters for the switch gates} 0 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MIPS l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=settle}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=settle_n}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MINS l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l61 lab=settle_n}
C {lab_pin.sym} -20 650 0 0 {name=l62 lab=settle}
C {lab_pin.sym} 20 680 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l64 lab=vss}
T {l=1u on every inverter for low static leakage} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MIP0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l66 lab=code0}
C {lab_pin.sym} 320 530 0 1 {name=l67 lab=code0_n}
C {lab_pin.sym} 320 500 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MIN0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l69 lab=code0_n}
C {lab_pin.sym} 280 650 0 0 {name=l70 lab=code0}
C {lab_pin.sym} 320 680 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 650 0 1 {name=l72 lab=vss}
T {as MIPS and MINS} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MIP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=code1}
C {lab_pin.sym} 620 530 0 1 {name=l75 lab=code1_n}
C {lab_pin.sym} 620 500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MIN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l77 lab=code1_n}
C {lab_pin.sym} 580 650 0 0 {name=l78 lab=code1}
C {lab_pin.sym} 620 680 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 650 0 1 {name=l80 lab=vss}
T {as MIPS and MINS} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MIP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l82 lab=code2}
C {lab_pin.sym} 920 530 0 1 {name=l83 lab=code2_n}
C {lab_pin.sym} 920 500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MIN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l85 lab=code2_n}
C {lab_pin.sym} 880 650 0 0 {name=l86 lab=code2}
C {lab_pin.sym} 920 680 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 650 0 1 {name=l88 lab=vss}
T {as MIPS and MINS} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MIP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 1220 530 0 1 {name=l91 lab=code3_n}
C {lab_pin.sym} 1220 500 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MIN3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l93 lab=code3_n}
C {lab_pin.sym} 1180 650 0 0 {name=l94 lab=code3}
C {lab_pin.sym} 1220 680 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 650 0 1 {name=l96 lab=vss}
T {as MIPS and MINS} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MIP4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l98 lab=code4}
C {lab_pin.sym} 1520 530 0 1 {name=l99 lab=code4_n}
C {lab_pin.sym} 1520 500 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=MIN4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 1 {name=l101 lab=code4_n}
C {lab_pin.sym} 1480 650 0 0 {name=l102 lab=code4}
C {lab_pin.sym} 1520 680 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 650 0 1 {name=l104 lab=vss}
T {as MIPS and MINS} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MIP5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=code5}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=code5_n}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MIN5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l109 lab=code5_n}
C {lab_pin.sym} 1780 650 0 0 {name=l110 lab=code5}
C {lab_pin.sym} 1820 680 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l112 lab=vss}
T {as MIPS and MINS} 1840 700 0 0 0.15 0.15 {}

T {cascoded summing mirror} 2400 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNT l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l113 lab=sum}
C {lab_pin.sym} 2380 200 0 0 {name=l114 lab=sum}
C {lab_pin.sym} 2420 230 0 1 {name=l115 lab=sum_bottom}
C {lab_pin.sym} 2420 200 0 1 {name=l116 lab=vss}
T {cascode diode, narrow and long for VGS at 3 nA within the slow_cold headroom} 2440 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=MNB l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l117 lab=sum_bottom}
C {lab_pin.sym} 2380 350 0 0 {name=l118 lab=sum_bottom}
C {lab_pin.sym} 2420 380 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l120 lab=vss}
T {summing diode, 20 um2 for about 1 mV sigma against MNC} 2440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MNK l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l121 lab=bp_diode}
C {lab_pin.sym} 2680 200 0 0 {name=l122 lab=sum}
C {lab_pin.sym} 2720 230 0 1 {name=l123 lab=copy_bottom}
C {lab_pin.sym} 2720 200 0 1 {name=l124 lab=vss}
T {copies MNT so MNC sees the drain voltage of MNB} 2740 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=MNC l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 320 0 1 {name=l125 lab=copy_bottom}
C {lab_pin.sym} 2680 350 0 0 {name=l126 lab=sum_bottom}
C {lab_pin.sym} 2720 380 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2720 350 0 1 {name=l128 lab=vss}
T {same as MNB} 2740 370 0 0 0.15 0.15 {}

T {pMOS diode and bp_t filter} 3000 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPD l=20u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l130 lab=bp_diode}
C {lab_pin.sym} 3020 30 0 1 {name=l131 lab=bp_diode}
C {lab_pin.sym} 3020 0 0 1 {name=l132 lab=vdd}
T {five unit-T fingers (w=0.5u l=20u) as diode: (3 + code) nA from MNK and (3 + code)/4 nA for MPB, so each finger carries (3 + code)/4 nA as the core's copies expect;} 3040 20 0 0 0.15 0.15 {}
T {that scale keeps code 63 above 5 kHz at 70 C with ss devices and wcs capacitors, and code 0 under 500 Hz at 0 C with ff devices and bcs} 3040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MPB l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l133 lab=bp_diode}
C {lab_pin.sym} 3280 0 0 0 {name=l134 lab=filter_gate}
C {lab_pin.sym} 3320 30 0 1 {name=l135 lab=filter_gate}
C {lab_pin.sym} 3320 0 0 1 {name=l136 lab=bp_diode}
T {bias diode for MPF, own n-well tied to bp_diode so no body effect eats the slow_cold headroom;} 3340 20 0 0 0.15 0.15 {}
T {W/L = 1.5 keeps it deep in weak inversion, so filter_gate sits one small VSG below bp_diode} 3340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MNX1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l300 lab=filter_gate}
C {lab_pin.sym} 3280 200 0 0 {name=l301 lab=sum_bottom}
C {lab_pin.sym} 3320 230 0 1 {name=l302 lab=fx1}
C {lab_pin.sym} 3320 200 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MNX2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l304 lab=fx1}
C {lab_pin.sym} 3280 300 0 0 {name=l305 lab=sum_bottom}
C {lab_pin.sym} 3320 330 0 1 {name=l306 lab=fx2}
C {lab_pin.sym} 3320 300 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MNX3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l308 lab=fx2}
C {lab_pin.sym} 3280 400 0 0 {name=l309 lab=sum_bottom}
C {lab_pin.sym} 3320 430 0 1 {name=l310 lab=fx3}
C {lab_pin.sym} 3320 400 0 1 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MNX4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l312 lab=fx3}
C {lab_pin.sym} 3280 500 0 0 {name=l313 lab=sum_bottom}
C {lab_pin.sym} 3320 530 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l315 lab=vss}
T {sink for MPB: four copies of MNB in series act as one w=1u l=80u device, (3 + code)/4 nA, so the resistor follows the code;} 3340 220 0 0 0.15 0.15 {}
T {a single narrow device (w=0.2u) ran 2 to 4 times high from the narrow-width shift of its threshold} 3340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MPF l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l141 lab=bp_diode}
C {lab_pin.sym} 3580 200 0 0 {name=l142 lab=filter_gate}
C {lab_pin.sym} 3620 230 0 1 {name=l143 lab=bp_t}
C {lab_pin.sym} 3620 200 0 1 {name=l144 lab=bp_diode}
T {filter resistor with MPF2 and MPF3, each one of MPB's three fingers at the same VSG and VDS near 0: R = UT / I_MPB, about 13 Mohm at code 5} 3640 220 0 0 0.15 0.15 {}
T {R scales as 1/(3 + code), and the drop from the core's gate current on bp_t stays below 1.5 mV at every corner} 3640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MPF2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l320 lab=bp_diode}
C {lab_pin.sym} 3580 400 0 0 {name=l321 lab=filter_gate}
C {lab_pin.sym} 3620 430 0 1 {name=l322 lab=bp_t}
C {lab_pin.sym} 3620 400 0 1 {name=l323 lab=bp_diode}
T {copies of MPF. One copy let the core's gate current move I_tau by up to 7.5% after release, and a single w=2u ng=2 device left the slow_cold operating point at code 10 unsolved} 3640 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MPF3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l324 lab=bp_diode}
C {lab_pin.sym} 3580 600 0 0 {name=l325 lab=filter_gate}
C {lab_pin.sym} 3620 630 0 1 {name=l326 lab=bp_t}
C {lab_pin.sym} 3620 600 0 1 {name=l327 lab=bp_diode}
T {third copy, as MPF2} 3640 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l145 lab=bp_diode}
C {lab_pin.sym} 3580 0 0 0 {name=l146 lab=settle_n}
C {lab_pin.sym} 3620 30 0 1 {name=l147 lab=bp_t}
C {lab_pin.sym} 3620 0 0 1 {name=l148 lab=vdd}
T {settle bypass, minimum size because its gate current loads bp_diode while on} 3640 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4100 0 0 0 {name=C1 model=cap_cmim w=72e-6 l=72e-6 m=17 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 1 {name=l149 lab=bp_t}
C {lab_pin.sym} 4100 30 0 1 {name=l150 lab=vdd}
T {17 x 7.8 pF to vdd (88,100 um2), which keeps chain and MPF noise below M3's shot noise with about 10% to spare} 4120 20 0 0 0.15 0.15 {}
