* peal4c power: mean supply power with test mode off at code 5
* The bench's reference sink draws its 5 nA through vdd, so the supply current includes it.
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 settle_ms=5

Vmic mic_src 0 dc 0
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_en 0 0

.control
tran 10u 60m 0 100u
meas tran supply_a avg i(vdd) from=20m to=60m
let total_nw = -supply_a * 1e9 * $&vdd
print total_nw
.endc
.end
