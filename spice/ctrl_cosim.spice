* ctrl in Icarus Verilog through d_cosim

* The deck sets .param vdd and .param ctrl_vvp, the path of rtl/ctrl.sv
* compiled by iverilog. A missing file hangs ngspice instead of stopping it.
* ngspice lower-cases the path, so the deck passes a plain name in its run
* folder and links it to the build before the first analysis opens it.
* Verilog sees no input change at time zero, so rst_n must fall after it.
.subckt ctrl_cosim sclk sdi cs_n rst_n sdo code5 code4 code3 code2 code1 code0 test_en settle vdd vss

.model ctrl_schmitt hyst in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} hyst={0.2*vdd}
+ out_lower_limit=0 out_upper_limit=1 input_domain=0.001 fraction=true
.model ctrl_in adc_bridge in_low=0.5 in_high=0.5
.model ctrl_logic d_cosim simulation="ivlng" sim_args=[{ctrl_vvp}]
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n

* Input levels
* A plain adc_bridge reports an unknown state between in_low and in_high,
* and Verilog takes 0 to x and x to 1 as two rising edges of sclk. Each
* input therefore passes a Schmitt stage that switches at 0.7 vdd going up
* and 0.3 vdd going down, and the bridge only digitises its 0 to 1 V output.
a_sclk_schmitt %vd(sclk vss) %v(sclk_s) ctrl_schmitt
a_sdi_schmitt %vd(sdi vss) %v(sdi_s) ctrl_schmitt
a_cs_n_schmitt %vd(cs_n vss) %v(cs_n_s) ctrl_schmitt
a_rst_n_schmitt %vd(rst_n vss) %v(rst_n_s) ctrl_schmitt
a_in [sclk_s sdi_s cs_n_s rst_n_s] [sclk_d sdi_d cs_n_d rst_n_d] ctrl_in

* Logic
* Vectors follow the port order of module ctrl, code MSB first.
a_logic [sclk_d sdi_d cs_n_d rst_n_d]
+ [sdo_d code5_d code4_d code3_d code2_d code1_d code0_d test_en_d settle_d] ctrl_logic

* Outputs, each through 1 kOhm as a pad driver would be
a_out [sdo_d code5_d code4_d code3_d code2_d code1_d code0_d test_en_d settle_d]
+ [%vd(sdo_o vss) %vd(code5_o vss) %vd(code4_o vss) %vd(code3_o vss) %vd(code2_o vss)
+ %vd(code1_o vss) %vd(code0_o vss) %vd(test_en_o vss) %vd(settle_o vss)] ctrl_out
Rsdo sdo_o sdo 1k
Rcode5 code5_o code5 1k
Rcode4 code4_o code4 1k
Rcode3 code3_o code3 1k
Rcode2 code2_o code2 1k
Rcode1 code1_o code1 1k
Rcode0 code0_o code0 1k
Rtest_en test_en_o test_en 1k
Rsettle settle_o settle 1k

.ends ctrl_cosim
