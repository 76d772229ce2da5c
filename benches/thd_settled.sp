* peal4c thd_settled: 10 mVpp at the centre frequency, judged after out's DC has settled under the tone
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

* Mr rectifies the tone and out's DC climbs for about 100 ms at tt (50 mV at 10 mVpp), so the
* tone runs 200 ms before the 20 cycles that are judged
alter @vmic[sin] = [ 0 5m $&f_tone ]
let period = 1 / f_tone
let t_stop = 0.2 + 20 * period
let t_step = period / 200
save v(out)
tran $&t_step $&t_stop 0 $&t_step
wrdata thd_out.txt v(out)
.endc
.end
