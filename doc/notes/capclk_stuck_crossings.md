# Capture clock stuck high at two ff crossings

pins was run by hand outside CI with the ff corner's supply and temperature moved to 1.32 V and -20 °C, and to 1.08 V and 100 °C (trim 6, ctrim 6, schematic, the circuit of commit ed309b9). At both, capclk rose once, at 9.0 and 10.0 ns, and stayed high to the end of the run. jontra_ctrl takes a high capclk at a clk edge as a capture (missing_done is started & ~capclk), so valid was high at every edge from the first conversion on and rst_force never fired. code was 31 at every read for all six input levels, because the decision latches under capclk held one result. pins itself stops with "the capture clock never rose", since it looks for a rise in each conversion's window.

The cause is read from the netlist, not yet shown by a run. capclk is the NOR latch of cap_l and capi, set by the delayed done dd4 and cleared by capr, a short pulse after the gated clock's edge. While capr is high, cap_l is the inverse of dd4, so if dd4 is still high when capr ends, the latch sets again. An earlier hand run at ff, 1.32 V and -20 °C, on the circuit before the ramp line's charge balance, gave capr about 60 ps wide against about 100 ps at tt. Whether a short capr or a late fall of done stops the clear at each crossing has not been run.

Fix: not made yet. The clear must outlast the fall of done at every crossing, or take precedence over the set. This belongs with the crossed corners, and the rows stay in signoff/pending.
