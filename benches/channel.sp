* peal4c channel: power-up, reset, frames from the controller, settle, release, tone
.include $ROOT/spice/peal4c.spice
.include $ROOT/spice/ctrl_cosim.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/channel_frames.inc

.param ctrl_vvp="$ROOT/build/ctrl/ctrl.vvp"

* supply ramp, then reset pulsed low once the supply is up
Vdd vdd 0 pwl(0 0 100u {vdd})
Vrst rst_src 0 pwl(0 0 100u {vdd} 150u {vdd} 150.02u 0 170u 0 170.02u {vdd})
Rrst rst_src rst_n 1k

* 10 mVpp at 1 kHz from 11 ms, after the first release frame, and through every later one
Vmic mic_src 0 dc 0 sin(0 5m 1k 11m)

xctrl sclk sdi cs_n rst_n sdo code5 code4 code3 code2 code1 code0 test_en settle vdd 0 ctrl_cosim
xdut in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd 0 peal4c
Csdo sdo 0 1p

.control
tran 2u 112m 0 2u
wrdata channel_wave.txt v(out) v(pin) v(sdo) v(sclk) v(cs_n)
.endc
.end
