# Bias branches slow to turn on

bias_trim measures the time from pd_a falling until each branch is within 1% of its final current. The ramp line takes about 59 ns and the delay-leg lines take 55 ns at tt, 58 ns at ss and 33 to 37 ns at ff, against 30 ns.

Two things set this. The first is the lines themselves. The ramp line diode carries 3.4 uA into 1 pF, and each delay-leg line carries 30 uA into 2 pF, so their settling time constants are about 25 ns and 10 ns, and the ramp line slews for most of the window. The second is the ibias node. The 2 uA diode and about 270 reference units of 0.3/1 um sit in weak inversion (0.22 V at tt, 0.09 V at ff), with about 0.65 pF of gate on the node, so its time constant is about 10 ns. When pd_a falls, the drains of all reference legs jump from vss to their working level and kick the node through their overlap capacitance, by about +22 mV at tt. Every branch then runs at up to nearly twice its final current for the first few nanoseconds and follows the node back.

Two fixes were tried and are not in. A wake boost on each delay-leg line (a 2 um PMOS, ended by a long-channel replica of the diode at a tenth of its current) brings the line to within a few percent in 5 ns. A 17 fF cap_cmim from pd_a to ibias cancels the kick at tt. Together they gave 14 to 19 ns at tt, but 48 to 51 ns at ss and ff, because the cancellation only holds at one corner and the boost overshoots by a corner-dependent amount. A 60 uA line (two diodes) did not help either, for the same reason. Feeding every leg from a separate 20 uA diode node, with 60 uA lines, gave 38 ns at tt, 64 ns at ss and 36 ns at ff. It cost up to 0.33 mW and moved the sink current by 7%, so it is not in.

The fix is to move the reference units into moderate inversion with much less gate area on ibias, so that its time constant drops to a few nanoseconds, and to keep the leg drains from swinging at release. The ramp line also needs more diode current, or each side's sink and cascode gates must be disconnected from the lines when its latch sets, so that the lines can carry far less than 1 pF.
