* test_buf: switch-on, following and headroom in transient
* Needs build/netlist/test_buf.spice and the kit's .spiceinit in the folder it runs from.

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2

.option num_threads=1
.option method=gear reltol=1e-4
.include ../../build/netlist/test_buf.spice

* supplies
* The bias diode has its own supply so that i(vdd) is the block alone.
.param vmid=0.4 vamp=0.05 ton=0.5m toff=10m
vdd vdd 0 {vsup}
vdd_bias vdd_bias 0 {vsup}
vout out 0 sin({vmid} {vamp} 1k)

* test_en through the controller's bridge, 1 ns edges
ven test_en 0 pwl(0 0 {ton} 0 {ton+1n} {vsup} {toff} {vsup} {toff+1n} 0)

* bp_buf
* A 2u/1u pMOS diode on an ideal 100 nA sink, tied to vdd while test_en is low.
xdiode bp_buf bp_buf vdd_bias vdd_bias sg13_lv_pmos w=2u l=1u ng=1 m=1
iref bp_buf 0 100n
sbias bp_buf vdd_bias 0 test_en bias_off
.model bias_off sw vt={-vsup/2} vh=0.01 ron=1 roff=1e13

xbuf out test_en pin bp_buf vdd 0 test_buf

* tester pin
rpin pin 0 1meg
cpin pin 0 20p

.control
save v(vdd) v(pin) v(out) i(vout) i(vdd) @n.xbuf.xm7.nsg13_lv_pmos[vdss]

* switch-on, out at 0.4 V + 50 mV
* The charge is also given as the step it would make on the 7.5 pF of out alone.
tran 1u 4.5m 0 1u
let iin = -i(vout)
meas tran charge_on integ iin from=0.499m to=0.7m
let step_on = -charge_on / 7.5p
let shift = v(pin) - v(out)
meas tran shift_end avg shift from=3.5m to=4.5m
let settle_error = abs(shift - shift_end)
meas tran settled when settle_error=2m cross=LAST
let settle_time = settled - 0.5m
meas tran pin_max max v(pin) from=3.5m to=4.5m
meas tran pin_min min v(pin) from=3.5m to=4.5m
meas tran out_max max v(out) from=3.5m to=4.5m
meas tran out_min min v(out) from=3.5m to=4.5m
let ratio = (pin_max - pin_min) / (out_max - out_min)
meas tran ivdd_on avg i(vdd) from=3.5m to=4.5m
meas tran ivdd_off avg i(vdd) from=0.2m to=0.45m
echo on_tran: charge_on=$&charge_on step_on=$&step_on settle_time=$&settle_time
echo on_tran: shift=$&shift_end pp_ratio=$&ratio i_block_on=$&ivdd_on i_block_off=$&ivdd_off
fourier 1k v(pin)

* headroom, out at 0.45 V + 100 mV
alterparam vmid=0.45
alterparam vamp=0.1
reset
tran 1u 4.5m 0 1u
let margin = v(vdd) - v(pin) - @n.xbuf.xm7.nsg13_lv_pmos[vdss]
meas tran margin_min min margin from=2.5m to=4.5m
meas tran pin_max max v(pin) from=3.5m to=4.5m
meas tran pin_min min v(pin) from=3.5m to=4.5m
meas tran out_max max v(out) from=3.5m to=4.5m
meas tran out_min min v(out) from=3.5m to=4.5m
let ratio = (pin_max - pin_min) / (out_max - out_min)
echo headroom_tran: margin_min=$&margin_min pin_max=$&pin_max pp_ratio=$&ratio
fourier 1k v(pin)

* switch-off, 1 ms after switch-on
alterparam vmid=0.4
alterparam vamp=0.05
alterparam toff=1.5m
reset
tran 1u 2m 0 1u
let iin = -i(vout)
meas tran charge_off integ iin from=1.499m to=1.7m
let step_off = -charge_off / 7.5p
meas tran pin_end find v(pin) at=2m
echo off_tran: charge_off=$&charge_off step_off=$&step_off pin_end=$&pin_end
.endc
.end
