# Coarse cell on 1 x 4 um legs: the middle node collapses onto the legs

The first coarse cell on the unit leg (1 x 4 um, 6 uA at tt) had 24 base and 111 skew units, a 13/0.3 and 10/0.3 um reading inverter and no other load on the middle node, about 80 fF. Both cells fired within 65 ps of their input, slow and fast alike (cell bench at tt, line held at 0.60 V, schematic): when the edge switch closed, the middle node fell from 1.2 V to about 0.2 V at once.

Cause: between edges the legs' drains sit at vss, so each 4 um leg holds a full channel. Bringing it into saturation takes about 5 fC a unit from the middle node (24 units pulled 166 fF from 1.2 to 0.5 V in about 100 ps). The charge a leg holds grows with its area, which matching sets, while the charge it moves in a 400 ps fall is only its 6 uA times 400 ps, 2.4 fC.

Two repairs were tried:

| Repair | Result (cell bench, tt) |
|---|---|
| a PMOS precharge of the legs' drains while the input is low | the legs draw their current from it the whole time: 3.6 pJ a conversion for the fast cell, 2.1 pJ for the slow |
| a MIM capacitor of 96 fF on the middle node, fewer units (15 base, 8 skew) | the node keeps about 0.2 V above the trip after the charge is shared, skew 413 ps, 430 to 480 fJ a cell |

The second is taken (sdt_cell parameter cm, no device at its default of 0). The charge each unit takes is the same in every cell of the line, so it shortens the fast and the slow cell alike and drops out of the skew: coarsesteps (hand run, line held at 6 uA a unit) gives steps within 0.15% of each other at tt, 0.32% at ss and 0.03% at ff. The price is energy: the coarse cells take about 3.6 pJ a conversion against 0.9 pJ in the budget, half of it in the reading inverter, which conducts while the middle node lingers near its trip after the charge sharing.

The coarse line of this note was not taken into the converter; the tree keeps the third cut's coarse line (tdc_sizing.md).
