# Capture clock too late for the clk flip-flops at the slow Liberty

The first run of the flow (flow bench: the stock OpenROAD flow with the slow 1.08 V 125 °C and fast 1.32 V −40 °C Liberty, 5% derate, timed on the routed block with its own parasitics) met hold (+0.073 ns, fast) and routed with no violation, but missed setup by 0.927 ns at the slow corner and 0.213 ns at the fast one. Every failing path starts at a capclk flip-flop and ends at a clk flip-flop: done_toggle through the done compare and the code enable, and therm_q and sar_q through the encoder.

The SDC puts the capture clock's latest edge 0.35 ns before the next clk edge, the floor of the capture_margin row. A flip-flop to flip-flop transfer in that window cannot close at the slow corner with no logic at all: clock to output is 0.31 ns, set-up 0.19 ns and uncertainty 0.05 ns, against 0.35 ns and a clk tree about 0.02 ns faster than the capclk tree. The path as built takes 1.02 ns from the capclk pin to the D input. The capture margins that the routed block needs are 1.28 ns at the slow corner and 0.56 ns at the fast one (capture_margin_needed_slow_ns and _fast_ns); conv measures 0.57 ns at tt and 1.19 ns at ff. The comment in the RTL assumed 0.5 ns, enough for the typical cells only.

Not fixed yet: the SDC keeps the conservative 0.35 ns, and the row stays open. Two fixes stand out. The sequencer's decision latches already hold therm and sar, and its capture clock stays high, until about 0.45 ns after the next clk edge, so the clk flip-flops can sample those levels directly, which turns the 0.35 ns transfer into a set-up window of at least 0.55 ns before the edge and a hold of about 0.45 ns after it, with only the encoder and the enable between pin and flip-flop. Or the sequencer raises the capture clock at least 1.3 ns before the edge, which costs the TDC that much of its period. Either changes what conv and wake simulate through d_cosim, so both need their runs again.

The first fix was tried through the same flow on a copy of the RTL that is not committed: capclk read as a level by the clk flip-flops, therm and sar settled 0.55 ns before the edge and capclk 0.35 ns before it, all three held 0.45 ns after it. With the code register loaded when started and capclk are both high, as now, setup slack was -0.296 ns at slow (capclk through the enable to the code multiplexers) and +0.059 ns at fast. With code loaded whenever started is high, so that a lost conversion loads the TDC's reset code while valid stays low, it was -0.108 ns at slow (therm through the encoder) and +0.200 ns at fast; hold and routing stayed clean in both. The remaining 0.11 ns would need the thermometer's own arrival, which comes from the flash decision well before done but is not measured yet; conv measures only done and the capture clock.
