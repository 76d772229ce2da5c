* peal4c release: out held by settle against out 59 ms after release, no input, codes 0, 5 and 63
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=0

Vmic mic_src 0 dc 0
Vsettle settle_src 0 dc 0 pwl(0 {vdd} 20m {vdd} 20.00001m 0)
Rsettle settle_src settle 1k
Vtest test_en 0 0

.control
save v(out)
let release_mv = 0
foreach c 0 5 63
  alterparam code = $c
  reset
  tran 100u 80m 0 200u
  meas tran held avg v(out) from=19m to=20m
  meas tran later avg v(out) from=78m to=79m
  let shift_mv = 1000 * (later - held)
  echo release_mv_code{$c} = $&shift_mv
  if abs(shift_mv) gt abs(release_mv)
    let release_mv = shift_mv
  end
end
print release_mv
.endc
.end
