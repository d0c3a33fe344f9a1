# Sinks switched off outside the ramp

To save the 0.12 mW that the sinks spend steering their current into vdd between ramps, the dump path was put in series with a device on the ramp pin, so each sink conducted only from the ramp start until the ramp pin fell. The latest edge improved (1.29 ns at tt, code 7), but HD3 at tt fell from -50.8 to -38.7 dBc, and dt at 0.4 V was 3.3% short of twice dt at 0.2 V. With the sink off, its drain, the cascode and the switch nodes all collapse to vss, and at the ramp start they are recharged from the ramp node. That start transient lasts long enough to reach the low side's detection, so it distorts the transfer in the same way as a high detector trip.

The sinks therefore still steer into vdd when they are not ramping. A fix would keep the internal nodes near their ramp levels while the sink is off, for example by steering into a replica of the ramp path, or would gate the sink gates from the bias lines as described in bias_wake.md.
