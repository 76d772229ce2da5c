# ctrl timing as kept by the host (ns)
current_design ctrl

set sclk_period   1000
set sclk_half     [expr {$sclk_period / 2.0}]
set sclk_half_min 400
set sdi_window    100
set cs_guard      100
set sdo_window    50

# Clocks
# Each edge of cs_n is placed cs_guard ahead of a rising edge of sclk, the
# closest that the host may bring them. That is exact for the latch outputs
# into the sclk flops (setup) and for the sclk flops into the latch (hold).
# cs_n is given the time origin and sclk the offset. With sclk at zero and
# cs_n rising at 900 ns, the tree builder counted those 900 ns as latency at
# the cs_n logic inputs and filled the core with 7436 delay buffers.
create_clock -name cs_n -period [expr {2 * $sclk_period}] \
    -waveform [list 0 $sclk_period] [get_ports cs_n]
create_clock -name sclk -period $sclk_period \
    -waveform [list $cs_guard [expr {$cs_guard + $sclk_half}]] [get_ports sclk]

# Duty cycle
# Either phase of sclk can be as short as sclk_half_min, so half-cycle paths
# lose the difference in both checks.
set duty_loss [expr {$sclk_half - $sclk_half_min}]
set_clock_uncertainty -rise_from sclk -fall_to sclk -setup $duty_loss
set_clock_uncertainty -rise_from sclk -fall_to sclk -hold $duty_loss
set_clock_uncertainty -fall_from sclk -rise_to sclk -setup $duty_loss
set_clock_uncertainty -fall_from sclk -rise_to sclk -hold $duty_loss

# Edges between sclk and cs_n
# The other checks between the two clocks are pulled in to the host's
# minimum. A rising edge of sclk comes at least sclk_half_min + cs_guard
# before a cs_n edge (900 ns in the waveforms). A falling edge comes at least
# cs_guard before a cs_n edge (400 ns in the waveforms) and at least
# sclk_half_min + cs_guard after one (600 ns in the waveforms).
set rise_gap [expr {$sclk_period - $cs_guard - ($sclk_half_min + $cs_guard)}]
set fall_before [expr {$sclk_period - $cs_guard - $sclk_half - $cs_guard}]
set_clock_uncertainty -rise_from sclk -rise_to cs_n -setup $rise_gap
set_clock_uncertainty -from cs_n -rise_to sclk -hold $rise_gap
set_clock_uncertainty -from cs_n -fall_to sclk -setup $duty_loss
set_clock_uncertainty -from cs_n -fall_to sclk -hold $fall_before

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock sclk -max [expr {$sclk_period - $sdi_window}] [get_ports sdi]
set_input_delay -clock sclk -min $sdi_window [get_ports sdi]

# The host samples sdo on the rising edge of sclk. It gets half the sdi
# window, because a value launched by the rise of cs_n has only cs_guard
# before the first edge of the next frame.
set_output_delay -clock sclk -max $sdo_window [get_ports sdo]
set_output_delay -clock sclk -min [expr {-$sdo_window}] [get_ports sdo]

# code, test_en and settle feed the analog blocks, which settle over
# milliseconds, so they are only held to one cs_n period.
set_output_delay -clock cs_n 0 [get_ports {code[*] test_en settle}]

# rst_n is asynchronous to both clocks and has no timing relation to them, so
# its recovery and removal are not checked. The input delay only keeps every
# input constrained.
set_input_delay -clock sclk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
