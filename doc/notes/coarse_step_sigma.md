# Coarse steps mismatch by 10 to 13 ps on the unit legs

coarsesteps with 20 mismatch samples at tt (seeds 1 to 20, the kit's mismatch libraries, hand runs of the bench with the line held at 6 uA a unit leg by a source at 0.594 V, so the bias chain's own error is left out; schematic) gives step sigmas of 12.0, 10.0 and 13.1 ps against the 3 ps row and the 1.9 ps target, with means of 417.6, 419.3 and 417.6 ps and no failed check.

A cell bench with the same mismatch, one slow and one fast coarse cell on one input edge, twenty seeds of which ten ran, places it. The fall of the middle node to 0.46 V varies by about 1.3 ps (fast) and 3 ps (slow), but the output edge by 6 to 7 ps on each cell, so most of it comes after the fall reaches the trip. Moving one device at a time by 1 mV at tt (nominal) gave, for the slow cell, -4.3 ps for the base legs (0.50 mV sigma, 2.2 ps), +1.1 ps for the reading inverter's NMOS (2.25 mV sigma, 2.5 ps), +0.6 ps for its PMOS (0.7 ps), 0.14 ps for the edge switch and 6.3 ps for 1% of the MIM capacitor (0.125% sigma, 0.8 ps).

Cause: the legs take about 5 fC a unit from the middle node when the switch closes (coarse_leg_charge.md), so the node lands about 0.1 V above the trip and then falls at its legs' current over the whole capacitance, about 0.35 mV/ps for the slow cell. A 1.5 mV trip sigma is then 4 ps, and the reading inverter's output edge, slow for the same reason, carries the mismatch of the small inverters behind it. The leg term follows the whole delay (0.5% a mV), not the fall after the sharing.

Not fixed. A steeper fall at the trip needs more current for the same shared charge, which the 1 x 4 um unit cannot give: its channel charge is fixed by its area and its current by the line. A shorter unit of the same area, as the note on the unit leg's own time constant proposes, is the repair; the coarse cell's counts and capacitor then have to be set again.

The coarse line of this note was not taken into the converter; the tree keeps the third cut's coarse line (tdc_sizing.md).
