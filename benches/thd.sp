* peal4c thd: 10 mVpp at the centre frequency, in transient after settling
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 settle_ms=5

Vmic mic_src 0 dc 0 ac 1 sin(0 5m 1k)
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_en 0 0

.control
ac dec 100 50 20k
let gdb = db(v(out))
meas ac peak max gdb
let g3 = peak - 3
meas ac f_lo when gdb=g3 rise=1
meas ac f_hi when gdb=g3 fall=1
let f_tone = sqrt(f_lo * f_hi)
print f_tone
echo $&f_tone > thd_tone.txt

* 20 ms for the release to settle, then 20 whole cycles of the tone
alter @vmic[sin] = [ 0 5m $&f_tone ]
let period = 1 / f_tone
let t_stop = 0.025 + 20 * period
let t_step = period / 200
tran $&t_step $&t_stop 0 $&t_step
wrdata thd_out.txt v(out)
.endc
.end
