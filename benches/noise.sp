* peal4c noise: input-referred noise over 100 Hz to 10 kHz at code 5, held operating point
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 settle_ms=5

Vmic mic_src 0 dc 0 ac 1
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_en 0 0

.control
tran 100u 3 0 10m
let tx = v(xdut.xcore.x)[length(time)-1]
let tg = v(xdut.xcore.g)[length(time)-1]
let tl = v(xdut.ls)[length(time)-1]
let to = v(out)[length(time)-1]

op
let dx = abs(v(xdut.xcore.x) - tran1.tx)
let dg = abs(v(xdut.xcore.g) - tran1.tg)
let dl = abs(v(xdut.ls) - tran1.tl)
let dout = abs(v(out) - tran1.to)
let worst = max(max(dx, dg), max(dl, dout))
let op_error_mv = worst * 1000
let op_held = worst lt 0.003
print op_error_mv op_held

ac dec 100 50 20k
let gdb = db(v(out))
meas ac peak_gain_db max gdb

* output noise integrated over the band, referred to the input by the peak gain
noise v(out) vmic dec 50 100 10k
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_uv = 1e6 * onoise_total / (10 ^ (ac1.peak_gain_db / 20))
print in_uv
.endc
.end
