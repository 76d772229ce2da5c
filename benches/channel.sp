* peal4c channel: power-up, reset, frames from the controller, every release, tone at the corner's f0, pin
.include $ROOT/spice/peal4c.spice
.include $ROOT/spice/ctrl_cosim.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/channel_frames.inc

* tone_hz and tone_cycles come from channel_ac at the same corner and sample; ctrl.vvp is linked
* into the run folder, because ngspice lower-cases the path it is given
.param ctrl_vvp="ctrl.vvp"

* supply ramp, then reset pulsed low once the supply is up, with 1 us edges: with 20 ns edges
* ngspice once cut back a time step after Icarus had already run to its end (d_cosim's 'time
* reversal' error at slow_cold), while the analog side was still powering up
Vdd vdd 0 pwl(0 0 100u {vdd})
Vrst rst_src 0 pwl(0 0 100u {vdd} 150u {vdd} 151u 0 170u 0 171u {vdd})
Rrst rst_src rst_n 1k

* 10 mVpp in whole cycles from 80 ms to about 132 ms, after the power-up release has
* settled and before the next frame that sets settle; releases are judged without it,
* because the tone itself moves out's DC through Mr (the rectification record)
Bmic mic_src 0 v = 5m * sin(6.283185307 * tone_hz * (time - 80m)) * (time >= 80m) * (time < 80m + tone_cycles / tone_hz)

xctrl sclk sdi cs_n rst_n sdo code5 code4 code3 code2 code1 code0 test_en settle vdd 0 ctrl_cosim
xdut in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd 0 peal4c
Csdo sdo 0 1p

.control
tran 5u 346m 0 5u
wrdata channel_wave.txt v(out) v(pin) v(sdo) v(sclk) v(cs_n)
.endc
.end
