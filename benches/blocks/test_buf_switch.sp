* test_buf: test mode switched on and off in the whole channel, outside settle
* benches/records/test_buf.py adds the corner, vdd and the netlists in front of this deck.
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 ton=1 toff=1.5

* released from settle at 5 ms, then 1 s for the core's DC loop
Vmic mic_src 0 dc 0
Vsettle settle_src 0 pwl(0 {vdd} 5m {vdd} 5.01m 0)
Rsettle settle_src settle 1k
Vtest test_src 0 pwl(0 0 {ton} 0 {ton+10n} {vdd} {toff} {vdd} {toff+10n} 0)
Rtest test_src test_en 1k

.control
tran 1u 2 0 1m
meas tran out_before find v(out) at=0.999
meas tran ls_before find v(xdut.ls) at=0.999
meas tran out_on find v(out) at=1.49
meas tran out_after find v(out) at=1.99

* the largest step of out and ls at each edge, from the level held before it
let out_from_off = abs(v(out) - out_before)
let out_from_on = abs(v(out) - out_on)
let ls_rise = v(xdut.ls) - ls_before
meas tran on_step max out_from_off from=1 to=1.1
meas tran ls_step max ls_rise from=1 to=1.1
meas tran off_step max out_from_on from=1.5 to=1.6

* back within 1 mV of the level that test mode holds
meas tran recovered when out_from_on=1m cross=LAST from=1 to=1.49
let on_step_mv = on_step * 1e3
let ls_step_mv = ls_step * 1e3
let off_step_mv = off_step * 1e3
let recover_us = (recovered - 1) * 1e6
let shift_mv = (out_on - out_before) * 1e3
let return_mv = (out_after - out_before) * 1e3
echo switch: on_step_mv=$&on_step_mv ls_step_mv=$&ls_step_mv recover_us=$&recover_us shift_mv=$&shift_mv
echo switch: off_step_mv=$&off_step_mv return_mv=$&return_mv
.endc
.end
