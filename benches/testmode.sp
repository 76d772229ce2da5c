* peal4c testmode: centre-frequency shift with test mode on, and pin against out
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=7 test=0

Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 0
Vtest test_src 0 {vdd*test}
Rtest test_src test_en 1k

.control
ac dec 100 10 20k
let gdb = db(v(out))
meas ac peak_off max gdb
let g3 = peak_off - 3
meas ac lo_off when gdb=g3 rise=1
meas ac hi_off when gdb=g3 fall=1
let f0_off = sqrt(lo_off * hi_off)

alterparam test=1
reset
ac dec 100 10 20k
let gdb = db(v(out))
meas ac peak_on max gdb
let g3 = peak_on - 3
meas ac lo_on when gdb=g3 rise=1
meas ac hi_on when gdb=g3 fall=1
let f0_on = sqrt(lo_on * hi_on)
let f0_shift_pct = 100 * abs(f0_on - ac1.f0_off) / ac1.f0_off
print f0_shift_pct

* pin over out, against its value at 10 Hz where the buffer sees its DC gain
let track = db(v(pin) / v(out))
let buffer_db = track[0]
meas ac track_hi max track from=ac1.lo_off to=ac1.hi_off
meas ac track_lo min track from=ac1.lo_off to=ac1.hi_off
let track_db = max(abs(track_hi - buffer_db), abs(track_lo - buffer_db))
print buffer_db track_db
.endc
.end
