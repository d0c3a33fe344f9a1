# Sampler opening late

With three inversions in the PMOS gate path the switches opened about 150 ps after trk fell, after the ramp had started, so the sinks briefly drew their current from the input source. The gate paths are now two stages each (a pass gate and an inverter for the PMOS side, two inverters for the NMOS side), and both halves open 60 to 70 ps after trk crosses mid-supply, within 10 ps of each other.

The trk pin now presents about 30 fF, so its driver must be stronger than a minimum kit buffer. The PMOS switches also inject about 45 mV of charge onto the sampled nodes as they open. It is nearly linear in the input and the same on both sides, but it delays the latest edge by about 90 ps. Half-size dummy switches would cancel it for about 6 fF more on each ramp node; they are not in yet.
