# Bias lines start at zero under uic

Transients of the whole converter start with uic, because its latches give ngspice no operating point (gmin and source stepping fail, and the pseudo-transient that follows is slow and leaves latches undecided). With uic, every bias line starts at 0 V. The ramp line holds 1 pF on a 3.4 uA diode and took over 100 ns to come up, so the first integration run had no ramp at all.

The first integration bench used stiff bench currents. In the converter benches the bias comes from its own block, which is released by pd_a three periods after the start, so its turn-on time sets how many warm-up conversions a segment needs (see bias_wake.md).
