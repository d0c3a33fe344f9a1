# Power by block

conv at tt reads 1.30 mW against the 1 mW row. A copy of segment 0 at tt (schematic, trim 10, ctrim 5, the ramp start of vtc_ramp_start.md) with each block of jontra_core on its own zero-volt source gave the supply current of two conversions, averaged from 11 to 21 ns:

| Block | vdd current (uA) | mW | Budget (mW) |
|---|---|---|---|
| bias, and ibias at vdd | 1.9 + 2.0 | 0.005 | 0.02 |
| sampler | 22.5 | 0.027 | 0.10 with the clock |
| vtc | 194.7 | 0.234 | 0.07 |
| sequencer | 180.1 | 0.216 | 0.03 |
| coarse | 95.5 | 0.115 | 0.50 for the three |
| residue_sel | 143.2 | 0.172 | |
| sar_core | 329.0 | 0.395 | |
| jontra_ctrl (conv's logic run) | | 0.16 | 0.10 |

Three parts miss their budget by far. The vtc's two sinks carry about 58 uA each all the time, steered into vdd outside the ramp; the ramp itself takes only about 50 fC a side a conversion, about 10 uA. The sequencer draws 870 fC a conversion: about 200 fC around the clock edge, 270 fC while rstb, which carries about 120 fF of TDC reset gates, rises slowly through its weak pull-up, and 150 fC when trk rises with the falling clock. sar_core draws 1.6 pC a conversion, 870 fC of it in the reset that recharges the middle nodes, the cell inverters and the comparators of its sixteen SDT cells and eight comparators; stages 3 and 4, which run every way at once, hold twelve of those cells and six of the comparators.

A sharp rstb, with a pulse stretched by a delay chain instead of the weak pull-up, did not help: the sequencer then drew 202 uA, and the other blocks the same within 2%. ngspice's KLU solver ran the same 17 ns deck only 4% faster than SPARSE, so it does not help the benches' CPU time either.

What would bring the converter under 1 mW is structural: sinks switched off between their latch and the next track phase, or a smaller sampling capacitor with sinks and switches scaled with it (half of today's 100 fF would halve the sink current, with kT/C noise of 0.29 mV against a 12.5 mV LSB); a SAR core with windows instead of stages that run every way at once; and a TDC reset net with fewer and smaller gates on it.
