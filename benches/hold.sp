* peal4c hold: one code (hold_code) with test mode off and on, 3 s with no input, then a 30 mVpp tone at f0 that stops
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

* hold_code comes from the rows' at key, so that the three codes run side by side
.param code={hold_code} test=0 tone_hz=1k tone_start=10

* settle is high from power-up and released at 5 ms; .op and .ac see it low
Vsettle settle_src 0 dc 0 pwl(0 {vdd} 5m {vdd} 5.00001m 0)
Rsettle settle_src settle 1k
Vtest test_src 0 {vdd*test}
Rtest test_src test_en 1k

* 30 mVpp for 20 whole cycles from tone_start, in series with the .ac source
Vmic mic_src mic_tone dc 0 ac 1
Bmic mic_tone 0 v = 15m * sin(6.283185307 * tone_hz * (time - tone_start)) * (time >= tone_start) * (time < tone_start + 20 / tone_hz)

.control
save v(out)
set quiet_max = 0
set recovery_max = 0
foreach t 0 1
  alterparam test = $t
  reset

  * 3 s with no input; out's peak-to-peak over the last second
  * (vectors made after an analysis belong to its plot, so values that cross
  * to the next analysis go through variables)
  tran 1m 3 0 2m
  meas tran pp pp v(out) from=2 to=3
  let pp_mv = 1000 * pp
  echo hold_pp_mv_test{$t} = $&pp_mv
  if pp_mv gt $quiet_max
    set quiet_max = $&pp_mv
  end

  * f0 at this code, then the tone, and out 100 ms after it stops
  ac dec 50 50 50k
  let gdb = db(v(out))
  meas ac peak max gdb
  let g3 = peak - 3
  meas ac f_lo when gdb=g3 rise=1
  meas ac f_hi when gdb=g3 fall=1
  let f0 = sqrt(f_lo * f_hi)
  alterparam tone_hz = $&f0
  alterparam tone_start = 80m
  reset
  let tone_end = 0.08 + 20 / f0
  let step = 1 / (50 * f0)
  let stop = tone_end + 0.102
  set tone_end = $&tone_end
  set step = $&step
  set stop = $&stop
  tran $step $stop 0 $step
  meas tran quiet avg v(out) from=60m to=80m
  let later_from = $tone_end + 0.1
  let later_to = $tone_end + 0.102
  meas tran later avg v(out) from=$&later_from to=$&later_to
  let shift_mv = 1000 * abs(later - quiet)
  echo hold_recovery_mv_test{$t} = $&shift_mv
  if shift_mv gt $recovery_max
    set recovery_max = $&shift_mv
  end
  alterparam tone_hz = 1k
  alterparam tone_start = 10
end
let quiet_pp_mv = $quiet_max
let recovery_mv = $recovery_max
print quiet_pp_mv recovery_mv
.endc
.end
