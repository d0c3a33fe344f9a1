# jontra_ctrl timing. Read by the stock flow at its slow and fast corners, and by report.tcl.
current_design jontra_ctrl

set clk_period 5.0

# clk: 200 MHz from the clk pin, 50 ps edges (specification, Ports)
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# capclk, therm and sar: levels from the sequencer, read by the clk flops. capclk rises
# at least capture_margin before the next clk edge (the capture_margin row), and therm and
# sar settle before done, which the sequencer delays by at least 0.25 ns at ss to make
# capclk (sequencer, "done delayed"). All three hold until capclk falls after the next
# edge; capture_hold is the earliest change after it, against 1.006 ns at tt and 0.722 ns
# at ff (pins, capture_hold_ns, signoff sim at each corner). Times are from clk_g, the
# block's clk pin.
set capture_margin 0.35
set capture_hold 0.5
set data_lead [expr {$capture_margin + 0.25}]
set capture_inputs [get_ports {capclk therm[*] sar[*]}]
set_input_delay -clock clk -max [expr {$clk_period - $capture_margin}] [get_ports capclk]
set_input_delay -clock clk -max [expr {$clk_period - $data_lead}] [get_ports {therm[*] sar[*]}]
set_input_delay -clock clk -min $capture_hold $capture_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $capture_inputs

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
