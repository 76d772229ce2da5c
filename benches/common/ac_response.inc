* peal4c small-signal response at the code that the including deck sets, with its held operating point

* settle is high from power-up and released at settle_ms; .op and .ac see it low
Vmic mic_src 0 dc 0 ac 1
Vsettle settle_src 0 dc 0 pwl(0 {vdd} {settle_ms*1m} {vdd} {settle_ms*1m+10n} 0)
Rsettle settle_src settle 1k
Vtest test_en 0 0

.control
set wr_singlescale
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
let op_held = worst lt 0.003
let op_error_mv = worst * 1000
print op_error_mv op_held

ac dec 100 50 20k
let gdb = db(v(out))
meas ac gain_db max gdb
wrdata ac_response.txt gdb
let g3 = gain_db - 3
meas ac f_lo when gdb=g3 rise=1
meas ac f_hi when gdb=g3 fall=1
let f0_hz = sqrt(f_lo * f_hi)
let q = f0_hz / (f_hi - f_lo)
print f0_hz q

* below the output pole the capacitors carry no current, so out over x is the amplifier's own gain
ac lin 1 0.02 0.02
let a0_db = db(v(out) / v(xdut.xcore.x))
print a0_db
.endc
