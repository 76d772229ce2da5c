* c4_core alone: gain, Q and f0 at the code-5 bias currents, with its held operating point
* The bias lines come from kit diodes of the same sizes as the ones in tune_dac and bias_mirror,
* each fed its code-5 current: 10 nA into bp_t (the base of 3 units plus code 5, and the quarter
* that tune_dac's filter bias adds), 1 nA into bn_ls and into bp_r. bp_t carries the DAC's
* filter capacitor.

.param settle_ms=5

Vdd vdd 0 {vdd}

* bias lines
XPT bp_t bp_t vdd vdd sg13_lv_pmos w=2.5u l=20u ng=5 m=1
XCT bp_t vdd cap_cmim w=72e-6 l=72e-6 m=17
It bp_t 0 10n
XNL bn_ls bn_ls 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=1
Il vdd bn_ls 1n
XPR bp_r bp_r vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
Ir bp_r 0 1n

* microphone through 10 kOhm, as in the channel benches
Vmic mic_src 0 dc 0 ac 1
Rmic mic_src mic 300
Cmic mic 0 10p
Rin mic in 10k

* settle is high from power-up and released at settle_ms; .op and .ac see it low
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k

xcore in out ls bp_t bn_ls bp_r settle vdd 0 c4_core

.control
set wr_singlescale
tran 100u 3 0 10m
let tx = v(xcore.x)[length(time)-1]
let tg = v(xcore.g)[length(time)-1]
let tl = v(ls)[length(time)-1]
let to = v(out)[length(time)-1]

op
let dx = abs(v(xcore.x) - tran1.tx)
let dg = abs(v(xcore.g) - tran1.tg)
let dl = abs(v(ls) - tran1.tl)
let dout = abs(v(out) - tran1.to)
let worst = max(max(dx, dg), max(dl, dout))
let op_held = worst lt 0.003
let op_error_mv = worst * 1000
print op_error_mv op_held

ac dec 100 50 20k
let gdb = db(v(out))
meas ac gain_db max gdb
let g3 = gain_db - 3
meas ac f_lo when gdb=g3 rise=1
meas ac f_hi when gdb=g3 fall=1
let f0_hz = sqrt(f_lo * f_hi)
let q = f0_hz / (f_hi - f_lo)
print f0_hz q
.endc
.end
