* peal4c channel: the four analog leaves
* The controller is logic and is placed beside this cell by the channel testbench.

.subckt peal4c in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd vss
xbias iref test_en bp_ref bn_ls bp_r bp_buf vdd vss bias_mirror
xdac bp_ref code5 code4 code3 code2 code1 code0 settle bp_t vdd vss tune_dac
xcore in out ls bp_t bn_ls bp_r settle vdd vss c4_core
xbuf ls test_en pin bp_buf vdd vss test_buf
.ends peal4c
