v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test_buf: test mux on ls and pMOS follower to the tester pin, about 1.2 uA in test mode} -200 -460 0 0 0.35 0.35 {}
T {Junction areas are left at zero, so the kit's sg13_lv subcircuits compute as, ad, ps and pd.} -200 -420 0 0 0.2 0.2 {}
C {iopin.sym} -180 -300 0 0 {name=p1 lab=ls}
C {iopin.sym} -180 -270 0 0 {name=p2 lab=test_en}
C {iopin.sym} -180 -240 0 0 {name=p3 lab=pin}
C {iopin.sym} -180 -210 0 0 {name=p4 lab=bp_buf}
C {iopin.sym} -180 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 -150 0 0 {name=p6 lab=vss}

T {enable inverter} 40 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 80 -220 0 0 {name=p8 lab=test_en}
C {lab_pin.sym} 120 -190 0 1 {name=p9 lab=test_en_b}
C {lab_pin.sym} 120 -220 0 1 {name=p10 lab=vdd}
T {small, drives only M3's gate} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=M2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=p11 lab=test_en_b}
C {lab_pin.sym} 80 -80 0 0 {name=p12 lab=test_en}
C {lab_pin.sym} 120 -50 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 120 -80 0 1 {name=p14 lab=vss}
T {narrow and long: it sits off with the full supply across it whenever test mode is off} 40 -10 0 0 0.2 0.2 {}

T {transmission gate} 440 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=p15 lab=follower_gate}
C {lab_pin.sym} 480 -220 0 0 {name=p16 lab=test_en_b}
C {lab_pin.sym} 520 -190 0 1 {name=p17 lab=ls}
C {lab_pin.sym} 520 -220 0 1 {name=p18 lab=vdd}
T {barely on at ls levels of 0.15 to 0.47 V; narrow and long because its off leakage from the clamped side reaches ls} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=p19 lab=ls}
C {lab_pin.sym} 480 -80 0 0 {name=p20 lab=test_en}
C {lab_pin.sym} 520 -50 0 1 {name=p21 lab=follower_gate}
C {lab_pin.sym} 520 -80 0 1 {name=p22 lab=vss}
T {carries the on path; smallest gate area, because in test mode its gate tunnelling flows into ls} 440 -10 0 0 0.2 0.2 {}
T {(0.36 nA at fast_hot for w=0.15u l=1u, 35 pA at this size, with no more off leakage)} 440 10 0 0 0.2 0.2 {}

T {off-state clamp} 840 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 880 -220 0 0 {name=p24 lab=test_en}
C {lab_pin.sym} 920 -190 0 1 {name=p25 lab=follower_gate}
C {lab_pin.sym} 920 -220 0 1 {name=p26 lab=vdd}
T {holds the follower gate at vdd against M6's gate current only; long, since its leakage reaches ls in test mode} 840 -290 0 0 0.2 0.2 {}

T {source follower, own n-well at pin} 840 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=p27 lab=pin}
C {lab_pin.sym} 880 -40 0 0 {name=p28 lab=follower_gate}
C {lab_pin.sym} 920 -10 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 920 -40 0 1 {name=p30 lab=pin}
T {VSG 0.37 V at slow_cold leaves M7 0.2 V above saturation at ls = 0.40 V} 840 30 0 0 0.2 0.2 {}
T {10 um2 of gate keeps the input near 10 fF and the switch-on charge into ls small} 840 50 0 0 0.2 0.2 {}
T {5 um fingers, since single wide fingers raise the model's threshold} 840 70 0 0 0.2 0.2 {}

T {bias source, 32 units} 1340 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=M7 l=1u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 1380 -220 0 0 {name=p32 lab=bp_buf}
C {lab_pin.sym} 1420 -190 0 1 {name=p33 lab=pin}
C {lab_pin.sym} 1420 -220 0 1 {name=p34 lab=vdd}
T {32 fingers of bias_mirror's 2u/1u diode at 37 to 44 nA: 1.2 to 1.4 uA} 1340 -290 0 0 0.2 0.2 {}

T {wire estimates until layout} 1340 -130 0 0 0.25 0.25 {}
C {capa.sym} 1400 -40 0 0 {name=CPL value=10f m=1}
C {lab_pin.sym} 1400 -70 0 0 {name=p35 lab=ls}
C {lab_pin.sym} 1400 -10 0 0 {name=p36 lab=vss}
T {ls run from the core} 1420 -20 0 0 0.15 0.15 {}
C {capa.sym} 1600 -40 0 0 {name=CPF value=2f m=1}
C {lab_pin.sym} 1600 -70 0 0 {name=p37 lab=follower_gate}
C {lab_pin.sym} 1600 -10 0 0 {name=p38 lab=vss}
