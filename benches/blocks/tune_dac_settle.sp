* tune_dac code steps 63 to 0 and 0 to 63 with settle, then release
* corner tt, or mos_ss, cap_wcs, 0 C and 1.08 V for slow_cold, or mos_ff, cap_bcs, 70 C and 1.32 V for fast_hot
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2
.option num_threads=1
.option method=gear reltol=1e-4

.include ../../build/netlist/tune_dac.spice

vdd vdd 0 {vsupply}

* bp_ref made as in the bias block, five units on 5 nA
iref bp_ref 0 5n
xref bp_ref bp_ref vdd vdd sg13_lv_pmos w=5u l=10u ng=5 m=1

* all bits together with 1 ns edges, 63 until 1 ms, 0 until 17 ms, then 63
vcode code 0 pwl(0 {vsupply} 1m {vsupply} 1.000001m 0 17m 0 17.000001m {vsupply})

* settle high, released at 11 ms, set at 16 ms, released at 27 ms
vsettle settle 0 pwl(0 {vsupply} 11m {vsupply} 11.000001m 0 16m 0 16.000001m {vsupply} 27m {vsupply} 27.000001m 0)

xdac bp_ref code code code code code code settle bp_t vdd 0 tune_dac

* core load of 20 unit-T fingers with drains at 0.45 V
xload load_drain bp_t vdd vdd sg13_lv_pmos w=10u l=20u ng=20 m=1
vload load_drain 0 0.45

.control
save i(vload) v(bp_t) v(xdac.bp_diode)
tran 2u 32m 0 20u
let load = i(vload)

* settled values just before each release
meas tran load_0_settle find load at=10.9m
meas tran load_63_settle find load at=26.9m

* last exit from the 0.5% band after each step
let error_0 = abs(load/load_0_settle - 1)
let error_63 = abs(load/load_63_settle - 1)
meas tran exit_0 when error_0=0.005 fall=LAST from=1m to=10.9m
meas tran exit_63 when error_63=0.005 fall=LAST from=17m to=26.9m
let settle_0_ms = (exit_0 - 1m)*1000
let settle_63_ms = (exit_63 - 17m)*1000
echo "settle_63_to_0_ms $&settle_0_ms"
echo "settle_0_to_63_ms $&settle_63_ms"

* 0.1 ms after release shows the switch charge, 5 ms after it most of the filter drop
meas tran load_0_release find load at=11.1m
meas tran load_0_late find load at=16m
meas tran load_63_release find load at=27.1m
meas tran load_63_late find load at=32m
let release_0_pct = 100*(load_0_release - load_0_settle)/load_0_settle
let late_0_pct = 100*(load_0_late - load_0_settle)/load_0_settle
let release_63_pct = 100*(load_63_release - load_63_settle)/load_63_settle
let late_63_pct = 100*(load_63_late - load_63_settle)/load_63_settle
echo "release_0_pct $&release_0_pct"
echo "late_0_pct $&late_0_pct"
echo "release_63_pct $&release_63_pct"
echo "late_63_pct $&late_63_pct"
.endc
.end
