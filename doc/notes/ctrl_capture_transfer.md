# Capture clock too late for the clk flip-flops

jontra_ctrl first registered therm and sar on capclk, with a toggle for each capture, and the clk flip-flops read those registers through the toggle compare, the code enable and the encoder. The RTL counted on the 0.5 ns that capclk leaves before the next clk edge.

The flow (stock OpenROAD flow, slow 1.08 V 125 °C and fast 1.32 V −40 °C Liberty, 5% derate, routed) missed setup by 0.927 ns at slow and 0.213 ns at fast on those paths. conv and wake did not see it at tt, because they co-simulate the RTL with 10 ps delays. With the synthesised netlist on the kit's cells in the converter at tt (schematic; pins: clk through a kit sg13g2_buf_8, inputs through 50 ohm, six DC levels), three of six codes came out wrong at the pins with valid low: core 61, 4, 54, 10, 31, 47 against pins 61, 13, 54, 6, 31, 15. capclk rose up to 4.38 ns after clk_g, 0.63 ns before the next edge, too little for that path on the kit's typical cells.

Cause: a transfer from one clock to the other through logic, in a window that the TDC's late done leaves at 0.5 to 0.8 ns at tt.

Fix: the capclk flip-flops are gone. The clk flip-flops read capclk, therm and sar as levels, which the sequencer's latches hold from the capture until 1.006 ns after the next clk_g edge at tt and 0.722 ns at ff (pins, capture_hold_ns). capclk meets one gate before a flip-flop: started is an AND of two flip-flops, and the code register loads every edge while a multiplexer after it keeps the last captured code. Two cuts on the way missed at slow: capclk as the code register's enable (−0.203 ns, through the port buffer, a buffer and the multiplexer) and started as a flip-flop behind two gates (−0.001 ns). The flow now leaves the inputs without port buffers, which saved 0.13 ns at slow.

After the fix (this commit's RTL, schematic of the analog blocks; pins by signoff sim, flow by flow/run.sh): pins gives 0 wrong codes at tt and at ff, and its codes match the core's (61, 4, 54, 10, 31, 47 at tt). The flow meets setup by 0.094 ns at slow and 0.230 ns at fast, and hold by 0.212 and 0.075 ns, with 0 routing violations; the routed block needs a capture margin of 0.256 ns at slow and 0.120 ns at fast, under the capture_margin row's 0.35 ns.
