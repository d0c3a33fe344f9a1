# Bias lines still slow to wake: the ibias kick

The rewritten bias (no switch between a diode and its line, no decoupling, a current-gain loop on each delay-leg line) still leaves every line outside 1% at 35 ns after release at tt, ss and ff (bias_trim prints 99, its window edge).

The main cause is the ibias node. In power-down every reference leg mirrored from ibias has its drain at vss. On release the drains jump to their working level, about 0.7 V, and their gate-drain charge lifts ibias by 27 mV at tt (0.231 to 0.259 V). The ibias diode carries 2 uA in weak inversion into about 1 pF of leg gates, so the node recovers with a time constant of some 40 ns, and every line follows it. Decoupling cannot fix this: the kick has to stay under 0.4 mV for 1%, which needs more than 50 pF.

The second cause is the PMOS reference nodes (p0 in each delay-leg cell, vbp_r for the ramp), which start at vdd and are pulled down by 1 to 3.4 uA. The delay-leg lines do not begin to rise until 8 to 10 ns after release.

The fix still to make is to keep the reference legs' drains still across power-down: either an always-on reference PMOS diode at a few hundred nA whose outputs are switched at their sources, or a cascode on each leg held at a low gate voltage so that its drain moves by 0.1 V instead of 0.7 V. The unit current on the delay-leg lines is also not yet constant over corners (5.9, 5.3 and 7.8 uA at tt, ss and ff), because the 40 nA reference units sit in weak inversion with drains far above the ibias diode.
