* test_buf: switch-on and switch-off, following and headroom in transient
* benches/records/test_buf.py adds the corner, vdd and the netlists in front of this deck.

.param vmid=0.25 vamp=0.05 ton=0.5m toff=10m

* supplies
* bias_mirror has its own supply so that i(vdd) is test_buf alone.
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref iref 0 5n
xbias iref test_en bp_ref bn_ls bp_r bp_buf vdd_bias 0 bias_mirror

* test_en from the controller's bridge, 10 ns edges through 1 kOhm
Vtest test_src 0 pwl(0 0 {ton} 0 {ton+10n} {vdd} {toff} {vdd} {toff+10n} 0)
Rtest test_src test_en 1k

* ls through the core's output impedance (U_T over the 5 nA in Mls)
Vls ls_src 0 sin({vmid} {vamp} 1k)
Rls ls_src ls 5meg

xbuf ls test_en pin bp_buf vdd 0 test_buf

* tester pin, as in analog_io.inc
Cpin pin 0 20p
Rpin pin 0 1meg

.control
save v(vdd) v(pin) v(ls) v(ls_src) i(vdd) @n.xbuf.xm7.nsg13_lv_pmos[vdss]

* switch-on, ls at 0.25 V + 50 mV
tran 1u 4.5m 0 1u
let into_ls = (v(ls) - v(ls_src)) / 5e6
meas tran charge_on integ into_ls from=0.499m to=0.7m
let charge_on_fc = charge_on * 1e15
let ls_error = abs(v(ls) - v(ls_src))
meas tran ls_peak max ls_error from=0.499m to=0.7m
let ls_peak_mv = ls_peak * 1e3
meas tran pin_max max v(pin) from=3.5m to=4.5m
meas tran pin_min min v(pin) from=3.5m to=4.5m
meas tran ls_max max v(ls) from=3.5m to=4.5m
meas tran ls_min min v(ls) from=3.5m to=4.5m
let pp_ratio = (pin_max - pin_min) / (ls_max - ls_min)

* settled once pin is within 1 mV of its steady straight-line copy of ls
meas tran pin_mean avg v(pin) from=3.5m to=4.5m
meas tran ls_mean avg v(ls_src) from=3.5m to=4.5m
let settle_error = abs(v(pin) - pp_ratio * v(ls_src) - (pin_mean - pp_ratio * ls_mean))
meas tran settled when settle_error=1m cross=LAST
let settle_us = (settled - 0.5m) * 1e6
meas tran supply_on avg i(vdd) from=3.5m to=4.5m
meas tran supply_off avg i(vdd) from=0.2m to=0.45m
let supply_on_ua = -supply_on * 1e6
let supply_off_na = -supply_off * 1e9
echo switch_on: charge_fc=$&charge_on_fc ls_peak_mv=$&ls_peak_mv settle_us=$&settle_us pp_ratio=$&pp_ratio
echo switch_on: supply_on_ua=$&supply_on_ua supply_off_na=$&supply_off_na
linearize v(pin)
fourier 1k v(pin)

* top of the ls range, 0.40 V + 70 mV
alterparam vmid=0.40
alterparam vamp=0.07
reset
tran 1u 4.5m 0 1u
let margin = v(vdd) - v(pin) - abs(@n.xbuf.xm7.nsg13_lv_pmos[vdss])
meas tran margin_min min margin from=2.5m to=4.5m
meas tran pin_max max v(pin) from=3.5m to=4.5m
meas tran pin_min min v(pin) from=3.5m to=4.5m
meas tran ls_max max v(ls) from=3.5m to=4.5m
meas tran ls_min min v(ls) from=3.5m to=4.5m
let pp_ratio = (pin_max - pin_min) / (ls_max - ls_min)
echo top: margin_min=$&margin_min pin_max=$&pin_max pp_ratio=$&pp_ratio
linearize v(pin)
fourier 1k v(pin)

* switch-off 1 ms after switch-on
alterparam vmid=0.25
alterparam vamp=0.05
alterparam toff=1.5m
reset
tran 1u 2m 0 1u
let into_ls = (v(ls) - v(ls_src)) / 5e6
meas tran charge_off integ into_ls from=1.499m to=1.7m
let charge_off_fc = charge_off * 1e15
meas tran pin_end find v(pin) at=2m
echo switch_off: charge_fc=$&charge_off_fc pin_end=$&pin_end
.endc
.end
