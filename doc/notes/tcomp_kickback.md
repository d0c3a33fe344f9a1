# Comparator kickback on the delay chain

The set-reset comparator took its inputs straight from the SDT cell outputs, which also feed the window cells of the next stage. When the latch fired, its Miller charge slowed the winning edge, and the window passed on a time difference 10 to 17 ps off the one the comparator had judged (hand run of sar_core at tt).

Each comparator input now has its own two-inverter buffer, so the latch's kickback stays off the chain. The offset is unchanged, because both inputs have the same buffer.
