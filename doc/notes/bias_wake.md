# Bias branches slow to turn on

bias_trim measures the time from pd_a falling until each branch is within 1% of its final current. The ramp line takes about 59 ns and the delay-leg lines take 55 ns at tt, 58 ns at ss and 33 to 37 ns at ff, against 30 ns.

Two things set this. The first is the lines themselves. The ramp line diode carries 3.4 uA into 1 pF, and each delay-leg line carries 30 uA into 2 pF, so their settling time constants are about 25 ns and 10 ns, and the ramp line slews for most of the window. The second is the ibias node. The 2 uA diode and about 270 reference units of 0.3/1 um sit in weak inversion (0.22 V at tt, 0.09 V at ff), with about 0.65 pF of gate on the node, so its time constant is about 10 ns. When pd_a falls, the drains of all reference legs jump from vss to their working level and kick the node through their overlap capacitance, by about +22 mV at tt. Every branch then runs at up to nearly twice its final current for the first few nanoseconds and follows the node back.

Two fixes were tried and are not in. A wake boost on each delay-leg line (a 2 um PMOS, ended by a long-channel replica of the diode at a tenth of its current) brings the line to within a few percent in 5 ns. A 17 fF cap_cmim from pd_a to ibias cancels the kick at tt. Together they gave 14 to 19 ns at tt, but 48 to 51 ns at ss and ff, because the cancellation only holds at one corner and the boost overshoots by a corner-dependent amount. A 60 uA line (two diodes) did not help either, for the same reason. Feeding every leg from a separate 20 uA diode node, with 60 uA lines, gave 38 ns at tt, 64 ns at ss and 36 ns at ff. It cost up to 0.33 mW and moved the sink current by 7%, so it is not in.

The fix is to move the reference units into moderate inversion with much less gate area on ibias, so that its time constant drops to a few nanoseconds, and to keep the leg drains from swinging at release. The ramp line also needs more diode current, or each side's sink and cascode gates must be disconnected from the lines when its latch sets, so that the lines can carry far less than 1 pF.

What went in instead: in power-down every line is now cut from its diode by a switch and held on its own capacitor, and the vtc sinks have a series switch that is off in the safe state, so nothing draws from the held lines. On release the diodes meet the lines near their own voltage, and the branches only have to come up, not charge 2 pF. The ibias node's kick is still there and still moves the branch currents for about 10 ns; the wake bench measures what that costs. A cold start, with the lines at zero, still takes the long times above, and no bench here starts cold: the converter benches take the lines' starting voltages from an operating point of the bias block (bench_bias_start.md).

The delay-leg lines also moved from 30 uA to about 22 uA. The TDC's legs were sized on a wide bench diode at 30 uA/um, which sits at 0.56 V at tt, and a 1 um diode reaches the same gate voltage at 22 uA. At 30 uA the steps came out 20% short (sarsteps at tt: 157 ps for the 200 ps step).
