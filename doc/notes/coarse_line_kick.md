# The coarse cells lift vbn_crs by 75 mV in one conversion

With the merged bias block (vbn_crs on its 2 pF capacitor and 16-level diode, ctrim 3), coarsesteps at tt (signoff sim, nominal, schematic) gives steps of 255.6, 301.3 and 297.2 ps and thresholds at -396.3, -3.8 and +328.8 ps, where the same bench with the line held by a source at 6 uA a unit gives 419.7, 419.8 and 420.3 ps. failed_checks is 0, but the residue just above the middle threshold reads 30.4 ps where it should be near 0.

A deck of one conversion of coarse and residue_sel (dt = 200 ps, tt, nominal, the same bias block) shows the line at 0.603 V before the edges and 0.678 V at its highest, 1.2 ns later; the residue comes out at 168.2 ps against 199.5 ps on the held line.

Cause: when an edge switch closes, the legs' drains rise from vss to about 0.4 V and their channels leave triode (coarse_leg_charge.md). Part of that charge is the gate's, and it comes from the line: 184 units in the eight coarse cells, about 0.5 pC, onto 2 pF and the legs' own gates. Cells that fire later run on a higher line, so each step depends on the order of the edges.

Not fixed. Holding the kick to 2 mV, still 1% of a leg's current, would take about 250 pF on the line; the repair is the same as for the charge on the middle node, a unit leg with less channel charge for its current.

The coarse line of this note was not taken into the converter; the tree keeps the third cut's coarse line (tdc_sizing.md).
