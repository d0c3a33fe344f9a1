# jontra_ctrl timing. Read by the stock flow at its slow and fast corners, and by report.tcl.
current_design jontra_ctrl

set clk_period 5.0

# clk: 200 MHz from the clk pin, 50 ps edges (specification, Ports)
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]

# capclk: the sequencer's capture clock, one rising edge a conversion, at a time that
# follows done. Its latest edge is taken 0.35 ns before the next clk edge: the floor of
# the capture_margin row (conv measures 0.57 ns at tt and 1.19 ns at ff). The clk flops
# that read therm_q, sar_q and done_toggle are timed against that edge.
set capture_margin 0.35
create_clock -name capclk -period $clk_period \
  -waveform [list [expr {$clk_period - $capture_margin}] [expr {$clk_period + 0.45}]] \
  [get_ports capclk]
set_clock_transition 0.1 [get_clocks capclk]
set_clock_uncertainty 0.05 [all_clocks]

# therm and sar come from the sequencer's decision latches, transparent while capclk is low.
# They settle before done, which the sequencer delays by at least 0.25 ns at ss to make
# capclk (sequencer, "done delayed"), and they hold until capclk falls about 0.45 ns after
# the next clk edge, itself at least 0.35 ns after capclk rises (sequencer, "capture
# clock"). Taken here: settled 0.2 ns before capclk rises, and held 0.5 ns after it.
# The settling is written against the previous capclk edge, a period earlier.
set tdc_inputs [get_ports {therm[*] sar[*]}]
set_input_delay -clock capclk -max [expr {$clk_period - 0.2}] $tdc_inputs
set_input_delay -clock capclk -min 0.5 $tdc_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $tdc_inputs

# rst_n and pd are asynchronous. Each clears the flops at once, and at their release
# every flop but the synchroniser's first stage has its reset value at its D input.
set_false_path -from [get_ports {rst_n pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pd}]

# pd_a and rst_force feed the sequencer's latch-based clock gate, which takes its enable
# while clk is low and closes at the rising edge: 0.5 ns allowed for the gate and wiring,
# and a change no earlier than 0.1 ns after the edge.
set gate_outputs [get_ports {pd_a rst_force}]
set_output_delay -clock clk -max 0.5 $gate_outputs
set_output_delay -clock clk -min -0.1 $gate_outputs

# code and valid: read at the next clk edge outside the block; 1 ns kept for the pads
set data_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk -max 1.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# each output drives one kit cell ahead of the analog blocks or the pad, and its wire
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
