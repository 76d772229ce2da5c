* peal4c testmode: centre-frequency shift with test mode on, and pin against out
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 test=0 settle_ms=5

* settle is high from power-up and released at settle_ms; .op and .ac see it low
Vmic mic_src 0 dc 0 ac 1
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_src 0 {vdd*test}
Rtest test_src test_en 1k

.control
* Each .op starts from the end of a transient released from settle, and must agree with it.
* A cold .op with test mode off found a state with the bias lines off at slow_cold.

* test mode off
tran 100u 3 0 10m
let held_out = v(out)[length(time)-1]
let held_ls = v(xdut.ls)[length(time)-1]
op
let off_error_mv = 1000 * max(abs(v(out) - tran1.held_out), abs(v(xdut.ls) - tran1.held_ls))
print off_error_mv

ac dec 100 10 20k
let gdb = db(v(out))
meas ac peak_off max gdb
let g3 = peak_off - 3
meas ac lo_off when gdb=g3 rise=1
meas ac hi_off when gdb=g3 fall=1
let f0_off = sqrt(lo_off * hi_off)

* test mode on
alterparam test=1
reset
tran 100u 3 0 10m
let held_out = v(out)[length(time)-1]
let held_ls = v(xdut.ls)[length(time)-1]
op
let on_error_mv = 1000 * max(abs(v(out) - tran2.held_out), abs(v(xdut.ls) - tran2.held_ls))
print on_error_mv

ac dec 100 10 20k
let gdb = db(v(out))
meas ac peak_on max gdb
let g3 = peak_on - 3
meas ac lo_on when gdb=g3 rise=1
meas ac hi_on when gdb=g3 fall=1
let f0_on = sqrt(lo_on * hi_on)

* pin over out in the passband, from the same run
let track = db(v(pin) / v(out))
meas ac track_hi max track from=ac2.lo_on to=ac2.hi_on
meas ac track_lo min track from=ac2.lo_on to=ac2.hi_on

* The pin's DC gain is taken at 1 mHz, far below Mr's loop and the bias filters,
* because the core's DC loop time constant can reach tens of ms and 10 Hz is then not DC.
ac lin 1 1m 1m
let buffer_db = db(v(pin) / v(out))
let ls_db = db(v(xdut.ls) / v(out))
let track_db = max(abs(ac2.track_hi - buffer_db), abs(ac2.track_lo - buffer_db))
let f0_shift_pct = 100 * abs(ac2.f0_on - ac1.f0_off) / ac1.f0_off

* no figures from an operating point that the channel does not hold
if (op1.off_error_mv lt 3) and (op2.on_error_mv lt 3)
  print f0_shift_pct buffer_db ls_db track_db
else
  echo testmode: the .op left the released state by $&op1.off_error_mv mV with test mode off and $&op2.on_error_mv mV with it on
end
.endc
.end
