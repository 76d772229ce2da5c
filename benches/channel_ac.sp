* peal4c channel_ac: this corner's centre frequency at code 5 and the pin's DC gain, for the channel bench
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 test=0

Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 0
Etest test_en 0 vdd 0 0

.control
* centre frequency with test mode off
ac dec 100 50 20k
let gdb = db(v(out))
meas ac peak max gdb
let g3 = peak - 3
meas ac f_lo when gdb=g3 rise=1
meas ac f_hi when gdb=g3 fall=1
let f_tone = sqrt(f_lo * f_hi)
print f_tone

* pin over out at 1 mHz with test mode on, far below Mr's loop
alter @etest[gain] = 1
ac lin 1 1m 1m
let pin_dc = mag(v(pin) / v(out))
print pin_dc
.endc
.end
