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
| 5:0 | code | 5 | DAC code, f0 roughly proportional to 3 + code (365 Hz at code 0, 945 Hz at code 5, 6.40 kHz at code 63, tt) |

The reset word is therefore 0x85. To move to code 42, the host writes 0xAA (settle set), waits 10 ms and writes 0x2A. The second write reads back 0xAA on `sdo`.

## Frame timing

`sdo` shows bit 7 of the word in force as soon as `cs_n` falls (it follows `settle` whenever no frame is open). After each falling edge of `sclk` it moves to the next bit, so a host that samples `sdo` on the rising edge sees bits 7 to 0 on edges 1 to 8. The host changes `sdi` after the falling edge for the same reason.

`cs_n` is a second clock. It clocks the output latch and gates the flops on `sclk`, so the host must keep `sclk` low from before each edge of `cs_n` until after it. The host keeps the limits below. The nominal rate is a 1 us `sclk` period with equal high and low times, and `sdi` changing 10 ns after each falling edge. The flow's SDC uses the same limits.

| Parameter | Limit | Nominal |
|---|---|---|
| `sclk` period | at least 1000 ns | 1000 ns |
| `sclk` high time | at least 400 ns | 500 ns |
| `sclk` low time | at least 400 ns | 500 ns |
| `sdi` setup to the rising edge of `sclk` | at least 100 ns | 490 ns |
| `sdi` hold after the rising edge of `sclk` | at least 100 ns | 510 ns |
| `sclk` low before each edge of `cs_n` | at least 100 ns | 500 ns |
| `sclk` low after each edge of `cs_n` | at least 100 ns | 500 ns |

No minimum applies to the time that `cs_n` stays high between frames, and `rst_n` may change at any time. A reset inside a frame restarts it. The edges after the release count from zero, and `sdo` reads the reset word from bit 7, so the host should raise `cs_n` and start a new frame after a reset.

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

The logic bench (`logic` in signoff/peal4c.toml) runs benches/run_logic.py, which compiles rtl/ctrl.sv and tb/ctrl_tb.sv with `iverilog -g2012`, runs them in vvp and passes on the testbench's two figures. `failures` counts every mismatch and `reset_unknowns` counts every output bit found x or z around a reset. Both must be 0. The runner fails if compiling or running fails, or if the two figures are not the last two lines of the output, each printed once.

The testbench holds a small model of the frame rules, which follows the same inputs as the controller and keeps the word in force, the edge count and the bit that `sdo` should show. Because RTL outputs only change at an input edge, the testbench compares all nine outputs with the model 1 ps after every change of an input or output, which covers the whole run. The host side adds its own checks. It samples `sdo` just before each rising edge of `sclk` and compares the bits with the word in force when `cs_n` fell, and after each directed frame it compares the outputs with the word that the frame should leave. Each reset is a 300 ns pulse on `rst_n`, and the outputs are checked against 0x85 and for x or z just after it is asserted, at the end of the pulse and just after release.

Frames run at four host timings: nominal, short high (400 ns high, 600 ns low), short low (600 ns high, 400 ns low) and slow (3 us high, 5 us low, 2 us between `cs_n` and `sclk`). All but nominal hold `sdi` for only 100 ns either side of each rising edge and leave 100 ns between `cs_n` and `sclk`. Outside that window `sdi` is driven x, so a flop that samples at the wrong time latches an unknown word. These are zero-delay RTL runs, so they check which edge samples what, not gate speed.

| Group | Cases |
|---|---|
| Good frames | walking one, walking zero, 0x00, 0xFF, 0x55, 0xAA, 0x2A and 0x85 at each timing, then 48 random words at random timings |
| Wrong length | 0, 1, 7, 9, 16 and 24 edges at each timing, among them 0xC0 without its last edge and 0x15 with a ninth edge |
| Glitch on `cs_n` | 20 ns high after each of edges 1 to 7 of a frame, and 20 ns low with `sclk` idle, at each timing |
| `sclk` with `cs_n` high | 5 edges then a frame of 3, and 8 edges then a good frame, at each timing |
| Reset | before `cs_n` falls, after 0 to 9 `sclk` cycles with `sclk` low, after rising edges 1 to 10 with `sclk` high, and after `cs_n` rises, each followed by a check of 0x85 and a good frame, at nominal and short high timing, then once inside a frame that carries on for its last 4 edges |
| Random frames | 96 frames of random bits at random timings, half of them 8 edges long and the rest 0 to 40 |

Random words and frames come from `$urandom` with the fixed seed 17.

| Run | Result |
|---|---|
| `signoff sim signoff/peal4c.toml logic --out build/sim/logic` | failures = 0, reset_unknowns = 0 (rows logic_bench and logic_reset met) |
| `python3 benches/run_logic.py FOLDER` | failures = 0, reset_unknowns = 0, and 475 frames with 14387 output checks in FOLDER/ctrl_tb.log |
| `python3 benches/run_logic.py FOLDER` on a copy with tests/faults/ctrl_lsb_first.patch applied | failures = 18118, reset_unknowns = 0 |
| `python3 -m pytest -q tests/test_ctrl.py` | 9 passed |
| Yosys read_slang and synth (generic cells) | no errors or warnings from slang, 24 flops |
| `verilator --lint-only -Wall rtl/ctrl.sv` | no warnings |

We also ran the testbench against copies of the RTL with one change each. These copies are not kept in the project.

| Change | failures | reset_unknowns |
|---|---|---|
| no edge count check | 6028 | 0 |
| counter wraps at 16 instead of saturating | 1457 | 0 |
| latch at 8 edges or more | 3210 | 0 |
| latch at 7 edges | 18481 | 0 |
| latch at 9 edges | 18229 | 0 |
| readback of the shift register (first edge shifts the old contents) | 2099 | 0 |
| readback of the shift register (no `settle` before the first falling edge) | 969 | 0 |
| `sdo` changes on the rising edge | 3662 | 0 |
| no reset of the output latch | 2291 | 27 |
| reset word 0x86 | 1711 | 0 |
| `sclk` flops not gated by `cs_n` | 519 | 0 |
| `sdo` low instead of `settle` outside a frame | 1750 | 0 |
| `sdi` sampled on the falling edge | 19508 | 0 |
| `shift_parity` not reset | 56 | 0 |
| readback flops not gated by `cs_n` | 0 | 0 |

Every change but the last was caught. The last one changes nothing that can be seen, because `readback_parity` only copies `shift_parity`, which does not move while `cs_n` is high.

A transient deck in ngspice at vdd = 1.2 V ramps the supply, pulses `rst_n` low, and sends three frames at 1 us per bit. Voltages were read 1.5 us after each `cs_n` rise, and `sdo` 20 ns before each rising edge of `sclk`.

| Frame | Sent | code after | settle after | test_en after | Readback on sdo |
|---|---|---|---|---|---|
| after reset | none | 5 | 1.2 V | 0 V | none |
| 1 | 0x85 | 5 | 1.2 V | 0 V | 0x85 |
| 2 | 0x2A | 42 | 0 V | 0 V | 0x85 |
| 3 | 0x2A | 42 | 0 V | 0 V | 0x2A |

Every code bit read exactly 0 or 1.2 V. The same deck gave the same words at 1.08 V and 1.32 V, and at 1.2 V with 100 ns input edges.

## Place and route

The controller goes from RTL to GDS through the stock OpenROAD-flow-scripts flow on its ihp-sg13g2 platform. flow/run_flow.py runs the flow with flow/config.mk and flow/constraint.sdc in a work folder (build/flow by default, `$SIGNOFF_DIR` under signoff), then times the final database itself and prints `setup_slack_ns`, `hold_slack_ns` and `route_violations`. The `flow` bench in signoff/peal4c.toml runs it for the rows flow_setup, flow_hold and flow_route, and `make flow` runs it into build/flow. Yosys reads rtl/ctrl.sv with read_slang. The script fails if a flow step fails, a report is missing or a figure cannot be read.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_AREA | 1 | every path has tens of ns to spare |
| ABC_CLOCK_PERIOD_IN_PS | 1000000 | the platform reads the period out of the SDC with sed, which cannot follow the SDC's variables |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the flow otherwise repairs one corner only |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair stops with some margin at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | room for the clock trees and the port buffers |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | the tree root needs it under the same limit |
| MAKE_TRACKS | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | goes with the tracks above |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| NUM_CORES | 2 | |

The script writes the two Tcl files for MAKE_TRACKS and FASTROUTE_TCL into the work folder. No seed is set anywhere, so every tool runs with its fixed default, and two runs gave the same figures.

### Constraints

The SDC holds the host limits from Frame timing. `sclk` is a 1000 ns clock, and `cs_n` is a 2000 ns clock whose edges both come 100 ns before a rising edge of `sclk`. That placement gives exactly the host's 100 ns for the latch outputs into the `sclk` flops (setup) and for the `sclk` flops into the latch (hold). Clock uncertainty between particular edges brings every other check down to the host's minimum. For example, a path from a rising to a falling edge of `sclk` gets 400 ns, and a path from a rising edge of `sclk` into the latch gets 500 ns. No path between the two clocks is cut. The logic that `cs_n` gates is timed as a clock used as data.

Note that `cs_n` has the time origin and `sclk` the 100 ns offset. With `sclk` at zero and `cs_n` rising at 900 ns, the clock tree builder counted those 900 ns as latency at the logic inputs on `cs_n` and inserted 7436 delay buffers, after which detailed placement failed.

| Port | Constraint | Reason |
|---|---|---|
| sdi | stable from 100 ns before to 100 ns after each rising edge of `sclk` | host limit |
| sdo | 50 ns setup and 50 ns hold at the host's rising edge of `sclk` | assumed. A value launched by the rise of `cs_n` has only the host's 100 ns before the first edge of the next frame, so the host gets half of it |
| code, test_en, settle | one `cs_n` period | they drive analog bias and switches that settle over milliseconds |
| rst_n | false path | asynchronous to both clocks |

Every input is driven by sg13g2_buf_4 and every output carries 10 fF. The derate is 5 % on cells and nets (0.95 early, 1.05 late), in the flow and in the script's own timing.

### Figures

The script reads 6_final.odb once with the slow library and once with the fast one, each time alone in an OpenROAD session with the SDC and its derate, propagated clocks and the flow's own extraction (6_final.spef, the platform's single nominal RC set, used at both corners). It takes the worst setup and hold slack of the two. `route_violations` is the sum of the violations of the last detailed route (reports/.../5_route_drc.rpt, which must agree with the count in the route log) and the nets that fail `check_antennas` on the final database. We count antennas with the route because a violation of either has to be fixed in the layout. The router's count does not cover the fill cells, which are placed after detailed routing, and no KLayout DRC is run.

Results of `python3 flow/run_flow.py build/flow`, repeated unchanged by `signoff sim signoff/peal4c.toml flow --out build/sim/flow` (rows flow_setup, flow_hold and flow_route met):

| Figure | Value | Worst at |
|---|---|---|
| setup_slack_ns | 48.560 | slow, `sdo` launched by the rise of `cs_n` |
| hold_slack_ns | 0.186 | fast, `code[1]` through its own enable logic |
| route_violations | 0 | 0 route DRC, 0 antenna nets |

| Design | Value |
|---|---|
| Cells | 174: 24 flops, 29 clock buffers, 6 clock inverters, 18 port and fanout buffers, 97 logic cells (fill cells not counted) |
| Cell area | 2556 um2 |
| Core | 6554 um2, 39 % used |
| Die | 117.9 um x 117.9 um |
| Run time | 59 s wall, 58 s user and 9 s system CPU |
