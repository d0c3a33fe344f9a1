# TDC too slow for the period

With the blocks first put together, done came 4.3 to 5.0 ns after the clock edge at tt for a full-scale sine (conv segment at trim 7), where the plan's budget is 3.8 ns. The capture clock, 0.33 ns after done, then crossed the next clock edge, and the sequencer of that time reset the TDC from the capture clock, so late conversions blocked the next one and only every other period converted. Three things make the TDC slower than the plan. Each SDT cell has about 150 ps of gate delay around its bias part (the switch, the charge sharing of the middle node and three output inverters), the comparator decides a 0.15 ps input in 220 to 290 ps, so each window and the residue delay must be that long, and the detector fires about 0.3 ns after its ramp crosses the trip.

Four changes went in. The TDC is now reset by a 0.3 ns pulse at each clock edge instead of from the capture clock, so a late done costs only its own conversion. The residue selector has a delay per bin pair, and only bin 2, whose select waits for a comparator fed 400 ps after its tap, carries the long one. The last SAR stage runs both ways at once from the third stage's edges, which removes a window. The capture clock can be set only while the clock is low, so a done left over from a conversion cut short by the edge cannot capture the next one. The worst done still lies within about 0.5 ns of the next edge at tt, and this is the first figure to improve; a faster comparator and SDT cell would shorten every window, D and stage at once.

The second cut adds the skew legs on the side that arrives later, so only the first window remains, and runs stages 3 and 4 every way at once. With the bias lines held at their working value (conv_line_start.md), no conversion of the sine at tt is lost any more: done comes at most 4.42 ns after the edge and the capture clock 0.23 ns before the next one (conv, tt). The later residue edge reaches the SAR core about 2.2 ns after the edge, and the core takes 1.57 ns more to done (sar_timing, tt), against 2.1 and 1.2 ns in the budget. Most of the core's time is the cells' fixed delay of about 150 ps (the edge switch and three inverters), the window of eight gates (242 ps) and the comparators (134 ps for a 10 ps input, 330 ps for 0.15 ps). At ss the core takes 2.38 ns, and the comparator 605 ps for 0.15 ps.

## Third cut

A 17 ns run of segment 0 at tt (schematic, the pseudo-NMOS comparator) with the timing nodes saved split the conversion at 11 ns, whose edges came 0.22 ns apart near mid-scale, into these steps after the clock edge: trk fell at 0.27 ns and the sinks started at 0.51 ns (vtc_ramp_start.md); the sampled node crossed the detector's nominal 0.68 V trip at 0.94 ns and p rose at 1.31 ns, the detector and edge latch taking 0.36 ns; the taps came 0.19 ns after their edge; the residue chain and the mux took 0.53 ns from the later tap to l at 2.46 ns; and done rose 1.51 ns later at 3.97 ns. Against the budget, the ramps start 0.3 ns late, the detector and latch take about 0.2 ns more than the plan's slope allows, and the SAR core takes 0.3 ns more. The sinks now start at 0.43 ns and the residue chains are two gates shorter (residue_mux_direct.md). Wider SDT legs in the SAR core alone lost the binary weights at ff (sar_cell_current.md); wider legs in the coarse taps alone brought the taps from 190 to 140 ps at tt and kept the coarse steps, and wait on the branch coarse-fast for a run of conv.
