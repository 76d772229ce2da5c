* test_buf: operating points, headroom sweep and AC in both modes
* Needs build/netlist/test_buf.spice and the kit's .spiceinit in the folder it runs from.

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2

.option num_threads=1
.include ../../build/netlist/test_buf.spice

* supplies
* The bias diode has its own supply so that i(vdd) is the block alone.
vdd vdd 0 {vsup}
vdd_bias vdd_bias 0 {vsup}
ven test_en 0 {vsup}
vout out 0 dc 0.45 ac 1

* bp_buf
* A 2u/1u pMOS diode on an ideal 100 nA sink, tied to vdd while test_en is low.
xdiode bp_buf bp_buf vdd_bias vdd_bias sg13_lv_pmos w=2u l=1u ng=1 m=1
iref bp_buf 0 100n
sbias bp_buf vdd_bias 0 test_en bias_off
.model bias_off sw vt={-vsup/2} vh=0.01 ron=1 roff=1e13

xbuf out test_en pin bp_buf vdd 0 test_buf

* tester pin
rpin pin 0 1meg
cpin pin 0 20p

.control
save v(vdd) v(pin) i(vdd) i(vout) @n.xbuf.xm7.nsg13_lv_pmos[vdss] @n.xbuf.xm7.nsg13_lv_pmos[ids] @n.xbuf.xm6.nsg13_lv_pmos[ids]

* test mode, out at 0.45 V
op
let iblock = -i(vdd)
let iout = -i(vout)
let margin = v(vdd) - v(pin) - @n.xbuf.xm7.nsg13_lv_pmos[vdss]
echo on_op: vdd=$&v(vdd) pin=$&v(pin) i_source=$&@n.xbuf.xm7.nsg13_lv_pmos[ids] i_follower=$&@n.xbuf.xm6.nsg13_lv_pmos[ids]
echo on_op: i_block=$&iblock i_out=$&iout margin=$&margin

* headroom across out
dc vout 0.2 0.6 0.01
let margin = v(vdd) - v(pin) - @n.xbuf.xm7.nsg13_lv_pmos[vdss]
let slope = deriv(v(pin))
meas dc margin_055 find margin at=0.55
meas dc pin_055 find v(pin) at=0.55
meas dc slope_020 find slope at=0.20
meas dc slope_045 find slope at=0.45
meas dc slope_055 find slope at=0.55
echo on_dc: margin_055=$&margin_055 pin_055=$&pin_055 slope_020=$&slope_020 slope_045=$&slope_045 slope_055=$&slope_055

* tracking and input capacitance
ac dec 20 50 20k
let gain = db(v(pin))
let cin = imag(-i(vout)) / (2*pi*frequency)
meas ac gain_1k find gain at=1k
meas ac gain_max max gain from=100 to=10k
meas ac gain_min min gain from=100 to=10k
meas ac cin_1k find cin at=1k
let gain_lin = 10^(gain_1k/20)
let dev_up = gain_max - gain_1k
let dev_down = gain_1k - gain_min
echo on_ac: gain_1k=$&gain_lin gain_1k_db=$&gain_1k dev_up_db=$&dev_up dev_down_db=$&dev_down cin_1k=$&cin_1k

* same at the lowest out level
alter vout dc=0.3
ac dec 20 50 20k
let gain = db(v(pin))
let cin = imag(-i(vout)) / (2*pi*frequency)
meas ac gain_1k find gain at=1k
meas ac gain_max max gain from=100 to=10k
meas ac gain_min min gain from=100 to=10k
meas ac cin_1k find cin at=1k
let dev_up = gain_max - gain_1k
let dev_down = gain_1k - gain_min
echo on_ac_030: gain_1k_db=$&gain_1k dev_up_db=$&dev_up dev_down_db=$&dev_down cin_1k=$&cin_1k
alter vout dc=0.45

* test mode off
alter ven dc=0
op
let iblock = -i(vdd)
let iout = -i(vout)
echo off_op: pin=$&v(pin) i_block=$&iblock i_out=$&iout

ac dec 20 50 20k
let gain = db(v(pin))
let cin = imag(-i(vout)) / (2*pi*frequency)
meas ac cin_1k find cin at=1k
meas ac isolation_1k find gain at=1k
echo off_ac: cin_1k=$&cin_1k isolation_1k_db=$&isolation_1k
.endc
.end
