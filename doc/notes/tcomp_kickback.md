# Comparator kickback on the delay chain

The set-reset comparator took its inputs straight from the SDT cell outputs, which also feed the window cells of the next stage. When the latch fired, its Miller charge slowed the winning edge, and the window passed on a time difference 10 to 17 ps off the one the comparator had judged (hand run of sar_core at tt).

Each comparator input now has its own two-inverter buffer, so the latch's kickback stays off the chain. The offset is unchanged, because both inputs have the same buffer.

The pseudo-NMOS comparator has no input buffer: each input drives a 2 um NMOS whose drain falls as it decides. In tcomp_timing at tt the time difference that the window heads pass differs from the one at the drivers by 0.16 ps for a 10 ps input, 18 fs for 1 ps and 3 fs for 0.15 ps, and the SDT cell ahead of it is 1.1 ps slower (sar_timing, tt), the same on both sides.
