# Comparator kept its decision across the reset pulse at ss

The core's reset is a 0.3 ns pulse, and the SDT cell outputs that drive the comparators fall only partway through it. While an edge is high, the winning node x is tied through its input and the cross pair to the tail, so the 0.3 um reset PMOS had to charge x, p and t, and the output inverter's 0.7 um NMOS then to discharge the output's load. At ss, in tcomp_timing (edges high for the first 150 ps of the pulse), the output was still high when arm returned, and the latch kept the old decision: 1.08 V on the output after the reset. With the edges held high through the reset, a 2 um reset PMOS alone brought the output below 0.1 V only 240 ps after arm fell and cost 15 ps of decision time; an arm switch above each input, which isolates x, made the 0.15 ps decision 80 ps slower at ss, because the stack left the cross pair too little headroom.

The tail now has a 1 um PMOS that lifts t, and through the pair the low node, during the reset, with a 0.5 um reset PMOS on each node and a 1 um NMOS in each output inverter. The output falls below 0.1 V 171, 270 and 124 ps after arm at tt, ss and ff, and at most 8 mV is left on it after the pulse. The tail pull-up costs about 20 fJ a conversion at tt. The NAND2 latch fails the same bench at ss (0.67 V left on the output), so the pulse's width at ss should be checked in the sequencer.
