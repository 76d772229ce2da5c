* test_buf: levels and headroom at three ls levels, and the off state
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
* 5 MOhm is U_T over the 5 nA in Mls. The drop across it gives the buffer's current into ls.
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
  op
  let source_vsd = v(vdd) - v(pin)
  let source_vdsat = abs(@n.xbuf.xm7.nsg13_lv_pmos[vdss])
  let source_ua = abs(@n.xbuf.xm7.nsg13_lv_pmos[ids]) * 1e6
  let follower_vsg = v(pin) - v(xbuf.follower_gate)
  let follower_vsd = v(pin)
  let follower_vdsat = abs(@n.xbuf.xm6.nsg13_lv_pmos[vdss])
  let follower_ua = abs(@n.xbuf.xm6.nsg13_lv_pmos[ids]) * 1e6
  let diode_na = abs(@n.xbias.xmp6.nsg13_lv_pmos[ids]) * 1e9
  let supply_ua = -i(vdd) * 1e6
  let ls_drop_uv = (v(ls) - v(ls_src)) * 1e6
  let gate = v(xbuf.follower_gate)
  let pin = v(pin)
  echo on: ls=$level pin=$&pin gate=$&gate follower_vsg=$&follower_vsg follower_vsd=$&follower_vsd follower_vdsat=$&follower_vdsat
  echo on: ls=$level source_vsd=$&source_vsd source_vdsat=$&source_vdsat
  echo on: ls=$level source_ua=$&source_ua follower_ua=$&follower_ua diode_na=$&diode_na supply_ua=$&supply_ua ls_drop_uv=$&ls_drop_uv
end

* test mode off
alterparam test=0
foreach level 0.15 0.25 0.40
  alterparam vls=$level
  reset
  op
  let supply_na = -i(vdd) * 1e9
  let ls_drop_uv = (v(ls) - v(ls_src)) * 1e6
  let gate = v(xbuf.follower_gate)
  let pin = v(pin)
  echo off: ls=$level pin=$&pin gate=$&gate supply_na=$&supply_na ls_drop_uv=$&ls_drop_uv
end
.endc
.end
