# One output inverter let the edge shape leak into the steps

To save delay, the SDT cell was first given a single inverter after its middle node. A slow cell's edge then leaves slowly, and the first gate of every path behind it adds delay that a fast cell's edge does not see. In the coarse line the p+800 tap gave a residue of 487 ps at the threshold where 400 ps was due (hand run at tt), and the comparators saw a different share of the same effect from the residue paths, so the coarse steps came out 450 ps.

The cell has three inverters again (sdt_output_shape.md), at about 50 ps more a cell. With them the comparator spacing and the residue jumps agreed, and the SAR steps held their binary ratios within 2% with the widths scaled by one factor.
