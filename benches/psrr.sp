* peal4c psrr: vdd to out at f0 against the passband gain, at the code psrr_code
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc

* psrr_code comes from the rows' at key
.param code={psrr_code} settle_ms=5

* the supply carries the .ac source once f0 is known
Vdd vdd 0 dc {vdd} ac 0

* Code lines as logic drives them: a 1 follows vdd, DC and AC, through its 1 kOhm
Ecode5 c5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
Ecode4 c4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
Ecode3 c3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
Ecode2 c2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
Ecode1 c1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
Ecode0 c0 0 vdd 0 {code-2*floor(code/2)}
Rcode5 c5 code5 1k
Rcode4 c4 code4 1k
Rcode3 c3 code3 1k
Rcode2 c2 code2 1k
Rcode1 c1 code1 1k
Rcode0 c0 code0 1k

xdut in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd 0 peal4c

* settle is high from power-up and released at settle_ms; .op and .ac see it low, at vss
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

* signal: passband gain and f0
ac dec 100 50 20k
let gdb = db(v(out))
meas ac gain_db max gdb
let g3 = gain_db - 3
meas ac f_lo when gdb=g3 rise=1
meas ac f_hi when gdb=g3 fall=1
let f0_hz = sqrt(f_lo * f_hi)
print f0_hz
set f0 = $&f0_hz
set gain = $&gain_db

* supply: the microphone quiet, vdd and every 1 on the code lines moving
alter @vmic[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 $f0 $f0
let vdd_out_db = db(v(out))
let psrr_db = $gain - vdd_out_db
print vdd_out_db psrr_db
.endc
.end
