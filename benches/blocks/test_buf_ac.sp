* test_buf: gain, flatness and input capacitance at three ls levels, and isolation with test mode off
* benches/records/test_buf.py adds the corner, vdd and the netlists in front of this deck.

.param test=1 vls=0.25

* supplies
* bias_mirror has its own supply so that i(vdd) is test_buf alone.
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref iref 0 5n
Vtest test_src 0 {vdd*test}
Rtest test_src test_en 1k
xbias iref test_en bp_ref bn_ls bp_r bp_buf vdd_bias 0 bias_mirror

* ls through the core's output impedance
* 5 MOhm is U_T over the 5 nA in Mls; the current through it gives the input admittance.
Vls ls_src 0 dc {vls} ac 1
Rls ls_src ls 5meg

xbuf ls test_en pin bp_buf vdd 0 test_buf

* tester pin, as in analog_io.inc
Cpin pin 0 20p
Rpin pin 0 1meg

.control
* test mode
foreach level 0.15 0.25 0.40
  alterparam vls=$level
  reset
  ac dec 20 10 10meg
  let gain = db(v(pin) / v(ls))
  let cin = imag((v(ls_src) - v(ls)) / 5e6 / v(ls)) / (2 * pi * frequency)
  meas ac gain_1k find gain at=1k
  meas ac gain_max max gain from=100 to=10k
  meas ac gain_min min gain from=100 to=10k
  meas ac cin_1k find cin at=1k
  let ratio_1k = 10^(gain_1k / 20)
  let flat_db = max(gain_max - gain_1k, gain_1k - gain_min)
  let cin_ff = cin_1k * 1e15
  let pole = gain_1k - 3
  meas ac pole_hz when gain=pole fall=1
  echo ac_on: ls=$level gain_1k=$&ratio_1k gain_1k_db=$&gain_1k flat_db=$&flat_db cin_ff=$&cin_ff pole_hz=$&pole_hz
end

* test mode off
alterparam test=0
alterparam vls=0.25
reset
ac dec 20 10 100k
let gain = db(v(pin) / v(ls))
let cin = imag((v(ls_src) - v(ls)) / 5e6 / v(ls)) / (2 * pi * frequency)
meas ac isolation_1k find gain at=1k
meas ac cin_1k find cin at=1k
let cin_ff = cin_1k * 1e15
echo ac_off: ls=0.25 isolation_db=$&isolation_1k cin_ff=$&cin_ff
.endc
.end
