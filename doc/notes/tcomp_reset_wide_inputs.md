# The wider comparator did not reset at ss

With the inputs widened to 6 um and the cross pair to 4 um (tcomp_offset_sizing.md) and the reset devices xrx and xry left at 0.5 um, tcomp_timing at ss (signoff sim, nominal, schematic) gave reset_ps 647 and stale_mv 614: the winning output was still at 0.61 V after arm had risen again, 0.3 ns after it fell. At tt the same cell reset in 236 ps against 174 ps before.

Cause: while arm is low and both edges are still high, the reset pulls the low node back to vdd through the open input and the cross pair, so it charges the node, p or q, and through xft part of t as well. The wider input and pair gave the low node about three times the capacitance to lift, and at ss the 0.5 um reset did not bring it past the output inverter's trip within the pulse.

Fix: xrx and xry are 1 um. At ss the reset now takes 283 ps (274 ps for the third cut), stale_mv 8; at tt 184 ps. They add about 2 ps to a 0.15 ps decision at tt and do not change the offset (the reset devices carry 3 fs of it, tcomp_offset_sources.md).

The comparator of this note is the wider one of tcomp_offset_sizing.md, not yet in the converter.
