# ctrl

ctrl is the serial controller that sets the tuning code, the test buffer and the settle hold. It is one synthesisable SystemVerilog module (rtl/ctrl.sv) with a single 8-bit register, the word in force, which drives `settle`, `test_en` and `code[5:0]` directly.

The host lowers `cs_n`, clocks eight bits into `sdi` MSB first on the rising edges of `sclk`, and raises `cs_n` again. The rising edge of `cs_n` copies the frame into the word in force, but only if exactly 8 rising edges of `sclk` arrived while `cs_n` was low. A frame of any other length, including one cut in two by a glitch on `cs_n`, leaves every output as it was. While the frame goes in, `sdo` returns the word that was in force when `cs_n` fell, so each write also reads back the previous state.

## Ports

| Port | Direction | Use |
|---|---|---|
| sclk | in | serial clock, idle low |
| sdi | in | serial data, sampled on the rising edge of sclk |
| cs_n | in | frame select, active low (its rising edge latches the frame) |
| rst_n | in | asynchronous reset, active low |
| sdo | out | readback, changes on the falling edge of sclk |
| code[5:0] | out | tuning DAC code to tune_dac |
| test_en | out | test mode to bias_mirror and test_buf |
| settle | out | settle hold to c4_core |

## Register map

The frame and the word in force have the same layout.

| Bit | Field | Reset | Function |
|---|---|---|---|
| 7 | settle | 1 | holds g and out at the replica levels while high |
| 6 | test_en | 0 | connects out to the tester pin and biases the buffer |
| 5:0 | code | 7 | DAC code, f0 about 300 Hz + 100 Hz per step at typical (code 7 gives 1 kHz) |

The reset word is therefore 0x87. To move to code 42, the host writes 0xAA (settle set), waits 10 ms and writes 0x2A. The second write reads back 0xAA on `sdo`.

## Frame timing

`sdo` shows bit 7 of the word in force as soon as `cs_n` falls (it follows `settle` whenever no frame is open). After each falling edge of `sclk` it moves to the next bit, so a host that samples `sdo` on the rising edge sees bits 7 to 0 on edges 1 to 8. The host changes `sdi` after the falling edge for the same reason.

`cs_n` is a second clock. It clocks the output latch and gates the flops on `sclk`, so the host must keep `sclk` low from before each edge of `cs_n` until after it. The testbench and the cosim deck use a 1 us `sclk` period and leave at least half a period between an edge of `cs_n` and the nearest `sclk` edge. No faster timing has been simulated.

Inside, we do not clear the bit counter from `cs_n`. That clear would race the latch at the rising edge of `cs_n`. Instead a parity bit toggles at every `cs_n` rise that closes a frame, and the first `sclk` edge of the next frame copies it. A frame is open while the two parities agree. The first edge of a frame also shifts the word in force instead of the old shift register contents, which gives the same readback as loading the shift register at the fall of `cs_n` without a flop that loads data asynchronously. The counter saturates at 9, so a frame of 24 edges is not taken for 8. Every flop has `rst_n` as its only asynchronous control.

## Cosimulation in ngspice

spice/ctrl_cosim.spice wraps the module for ngspice's d_cosim code model with Icarus Verilog (`simulation="ivlng"`). The RTL is compiled to a .vvp file that ivlng.so loads through libvvp:

```
iverilog -g2012 -o build/ctrl/ctrl.vvp rtl/ctrl.sv
```

As a Makefile rule:

```
build/ctrl/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ $<
```

The subcircuit is `ctrl_cosim sclk sdi cs_n rst_n sdo code5 code4 code3 code2 code1 code0 test_en settle vdd vss`. It needs two parameters from the deck, the supply `vdd` and the path of the compiled file `ctrl_vvp`, which is the only place the path is given. Under signoff, which replaces `$ROOT` in a deck with the project root, a deck reads:

```
.param ctrl_vvp="$ROOT/build/ctrl/ctrl.vvp"
.include $ROOT/spice/ctrl_cosim.spice
xctrl sclk sdi cs_n rst_n sdo code5 code4 code3 code2 code1 code0 test_en settle vdd vss ctrl_cosim
```

The wrapper contains the following parts:

- Inputs. Each input passes a Schmitt stage (XSPICE `hyst`) that switches at 0.7 vdd going up and at 0.3 vdd going down, then an `adc_bridge` at the middle of that stage's 0 to 1 V output. A plain `adc_bridge` with in_low 0.3 vdd and in_high 0.7 vdd gives an unknown state during every edge, and Verilog counts 0 to x and x to 1 as two rising edges of `sclk`. With a plain bridge, a frame of 8 edges was counted as 16 and not latched.
- Logic. The d_cosim instance takes the inputs in the module's port order (sclk, sdi, cs_n, rst_n) and gives the outputs in port order with code MSB first. Reordering the ports of `ctrl` breaks the wrapper.
- Outputs. Each output is a `dac_bridge` from 0 to vdd with 1 ns edges. An unknown output shows as vdd/2.

All levels are taken against `vss`. The `vdd` port has no connection inside, because the bridge levels come from the `vdd` parameter.

Note these hazards when writing a deck:

- Verilog only sees input changes after time zero. If `rst_n` is held low from time zero, only the output latch is reset (when `cs_n` rises), and `sdo` stays unknown until the first frame. The deck must bring `rst_n` high and then pulse it low. An output that is already unknown at time zero is not reported to ngspice and shows as 0 V, not as vdd/2.
- If the .vvp file is missing, ngspice prints "Unable to open input file" and then hangs, so every run needs a time-out.
- The timescale unit (1 ns) is the cosimulation's time step. Input edges less than 1 ns apart reach the RTL together.

## Verification

| Run | Result |
|---|---|
| tb/ctrl_tb.sv in Icarus 13 | failures = 0, reset_unknowns = 0 |
| tests/test_ctrl.py (bench, and the cosim deck below with three frames) | 2 passed |
| Yosys read_slang and synth (generic cells) | no errors or warnings from slang, 24 flops |
| Verilator lint -Wall | clean |

The testbench checks the reset values, normal writes with their readback, frames of 0, 3, 7, 9 and 24 edges, a glitch on `cs_n` within a frame and one with `sclk` idle, `sclk` edges while `cs_n` is high, and a reset in the middle of a frame. We ran it against eleven wrong controllers, each a copy of the RTL with one change (among them a reversed shift direction, no edge count check, a counter that wraps, readback of the shift register, `sdo` changing on the rising edge and no reset of the latch), and every one failed.

A transient deck in ngspice at vdd = 1.2 V ramps the supply, pulses `rst_n` low, and sends three frames at 1 us per bit. Voltages were read 1.5 us after each `cs_n` rise, and `sdo` 20 ns before each rising edge of `sclk`.

| Frame | Sent | code after | settle after | test_en after | Readback on sdo |
|---|---|---|---|---|---|
| after reset | none | 7 | 1.2 V | 0 V | none |
| 1 | 0x87 | 7 | 1.2 V | 0 V | 0x87 |
| 2 | 0x2A | 42 | 0 V | 0 V | 0x87 |
| 3 | 0x2A | 42 | 0 V | 0 V | 0x2A |

Every code bit read exactly 0 or 1.2 V. The same deck gave the same words at 1.08 V and 1.32 V, and at 1.2 V with 100 ns input edges.
