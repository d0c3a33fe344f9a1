# SAR steps grew with the pseudo-NMOS comparator

With the pseudo-NMOS comparator in place of the NAND2 latch and the SAR legs unchanged, sarsteps at tt gave 207.1, 108.9, 54.4 and 27.5 ps (second path 110.2, 55.8, 27.6 ps) against 206.8, 103.4, 51.7 and 25.2 ps before: the 200 ps step stayed and the three smaller ones grew by 5 to 9%, so the binary ratios broke and the SAR LSB rose from 25.9 to 27.5 ps, which would have pushed ff's coarse-to-fine ratio past ctrim's end. Stages 3 and 4 run every way at once and take no leg drive, so the comparator's speed is not the cause; its input is now an NMOS gate whose drain falls while the edge is still rising, which changes the load of each cell output during its own edge. That cause was not isolated by a run.

Fix: the base legs of stages 2, 3 and 4 went from 2.935, 3.807 and 4.45 um to 2.997, 3.857 and 4.497 um (skew legs 2.003, 1.143 and 0.503 um, the sum still 5 um), from the step's inverse dependence on the connected legs, in two rounds of sarsteps at tt. The steps are now 207.1, 103.0, 52.4 and 26.5 ps, and 104.8, 52.6 and 27.2 ps on the second path, with a SAR LSB of 26.2 ps (sarsteps, tt, schematic).
