# SDT delays not a ratio of leg currents

With the edge switch above the legs, the legs' drains sit at vss between edges. When the switch closes, the middle node shares its charge with them at once, so a cell with more leg width loses more of its swing before the legs start to pull. With one cell per step and leg widths from 1 to 6 um, the delay fell faster than the inverse of the width (515, 216 and 73 ps at 1, 2 and 4 um at tt), and the ratio of two delays moved by 30% between tt, ss and ff, which the gain trim cannot take out.

Every cell of the SAR core, the coarse line and the residue delays now carries the same 5 um of legs at L 1 um. A slower cell has fewer of its legs connected, and a skew switch adds the rest. The two cells of a pair then differ only in the current, and the ratio of two delays stayed within 1.5% between the three corners (hand runs of one cell from 1.5 to 4.5 um connected). Putting the legs above the switch, with their drains on the middle node, gave exact ratios but doubled the fixed delay of the cell.

The steps are not whole numbers of units. Integer unit counts cannot make 200, 100, 50 and 25 ps within 1%, so each cell's connected width is set to 0.01 um from sarsteps.
