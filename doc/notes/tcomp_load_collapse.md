# Both comparator outputs rose with the output trip near the balance point

The loads of the pseudo-NMOS comparator are switched off by their own side's outputs. With a 3/1 um output inverter, whose trip at tt lies close to the latch's balance point (about 0.7 V), an undecided latch drove both outputs part way up; both loads weakened, the balance point fell, and both outputs rose together until the latch resolved. For a 0.15 ps input at tt the low output reached 1.13 V.

The output inverters are now 1.2/1 um, with the trip below the balance point at every corner. For a 0.15 ps input the low output now peaks at 13, 6 and 97 mV at tt, ss and ff (tcomp_timing), against 114, 7 and 192 mV for the NAND2 latch in the same bench.
