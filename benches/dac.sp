* peal4c dac: load current on bp_t at every code, tune_dac fed from bias_mirror

.param code=0

Iref iref 0 5n
Vdd vdd 0 {vdd}
Vtest test_en 0 0
Vsettle settle 0 0

* code lines at logic levels, each through 1 kOhm
Vcode5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 c0 0 {vdd*(code-2*floor(code/2))}
Rcode5 c5 code5 1k
Rcode4 c4 code4 1k
Rcode3 c3 code3 1k
Rcode2 c2 code2 1k
Rcode1 c1 code1 1k
Rcode0 c0 code0 1k

xbias iref test_en bp_ref bn_ls bp_r bp_buf vdd 0 bias_mirror
xdac bp_ref code5 code4 code3 code2 code1 code0 settle bp_t vdd 0 tune_dac

* the core's 48 unit-T of width on bp_t, drains at 0.45 V
xload load_drain bp_t vdd vdd sg13_lv_pmos w=24u l=20u ng=48
Vload load_drain 0 0.45

* ngspice reports a fallback to a transient operating point only in the log, so
* every code's part of it starts with a marker that the post script splits on.
.control
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  echo "dac_code $c"
  alterparam code = $c
  reset
  op
  let load_now = i(vload)
  echo "dac_load $c $&load_now"
  destroy $curplot
end
echo "dac_end"
.endc
.end
