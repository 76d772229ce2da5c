* a few lines in the form of the c4_core extraction, for the model's netlist reader
.subckt c4_core in out ls bp_t bn_ls bp_r settle vdd vss
X1 s x d1 vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=8u
X2 s vss vss vdd sg13_lv_pmos ad=1.7p pd=11.4u as=1.7p ps=11.4u w=5u l=2u
X9 s vss vss vdd sg13_lv_pmos ad=1.7p pd=11.4u as=1.7p ps=11.4u w=5u l=2u
X3 vdd bp_t p_m3 vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u
X4 p_m3 bp_t out vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u
X10 x g vss x sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X11 ls out vdd vss sg13_lv_nmos ad=0.1p pd=1.34u
+ as=0.1p ps=1.34u w=0.15u l=5u
X20 out g cap_cmim l=18u w=18u
X21 g out cap_cmim l=18u w=18u
Cw0 vss x 9e-13
Cw1 out x 5.4e-15
.ends
