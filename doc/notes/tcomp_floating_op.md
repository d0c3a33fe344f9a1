# sar_timing found no operating point with the pseudo-NMOS comparator

sar_timing holds rstb, and so every comparator's arm, high from the start. With the edges low and arm high, a latch node whose output is high has its load off, its reset PMOS off and its input off, so it has no DC path, and ngspice stopped with "timestep too small" in the operating point.

Each latch node now has a bleeder to vdd, about 1.2 uA at tt: a 0.15/0.5 um PMOS on the node in series with a 0.15/4 um one, so that the long device's channel capacitance does not sit on the node (a single 0.15/5 um PMOS made the 0.15 ps decision 12 ps slower). It fixes the operating point, clears a latch left set at power-up once the edges are low, and costs a few fJ a conversion.
