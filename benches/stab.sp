* peal4c stab: step response at codes 0 and 63, test mode off and on
* Each case runs twice, with and without the step, and the post script takes the difference,
* so the slow recovery of out's DC after release does not count as ringing.
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=0 test=0 step=0 settle_ms=5 t_step=30m

Vmic mic_src 0 dc 0 ac 1 pwl(0 0 {t_step} 0 {t_step+1u} {step})
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_src 0 {vdd*test}
Rtest test_src test_en 1k

.control
let cases = vector(4)
foreach case 0 1 2 3
  if $case = 0
    alterparam code=0
    alterparam test=0
  end
  if $case = 1
    alterparam code=0
    alterparam test=1
  end
  if $case = 2
    alterparam code=63
    alterparam test=0
  end
  if $case = 3
    alterparam code=63
    alterparam test=1
  end
  alterparam step=0
  reset
  ac dec 50 20 100k
  let gdb = db(v(out))
  meas ac peak max gdb
  let g3 = peak - 3
  meas ac f_lo when gdb=g3 rise=1
  meas ac f_hi when gdb=g3 fall=1
  let f_centre = sqrt(f_lo * f_hi)
  echo $&f_centre > stab_f0_{$case}.txt
  let t_end = 0.03 + 14 / f_centre
  let t_max = 0.02 / f_centre
  set tmax = $&t_max
  set tend = $&t_end
  tran $tmax $tend 0 $tmax
  wrdata stab_base_{$case}.txt v(out)
  alterparam step=2m
  reset
  tran $tmax $tend 0 $tmax
  wrdata stab_step_{$case}.txt v(out)
end
.endc
.end
