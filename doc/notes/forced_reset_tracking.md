# Tracking after a forced reset is shorter than a period

missed_done holds done low for one conversion at tt (trim 11, ctrim 4, a DC input at code 47). The converter recovers as the architecture says in every other respect. rst_force rose once, 0.18 ns after the next edge, and stayed high for one period. The TDC stayed in reset from that edge's reset pulse until 0.59 ns after rst_force fell, and the clock gate blocked the edge at which rst_force fell. valid was low for the three conversions from the lost one, and the fourth read gave code 47 again. The architecture says the sampler then tracks for at least one period, but it tracked for 4.73 ns.

| trk high | ns |
|---|---|
| in a normal conversion, while the clock is low | 2.51 |
| after the forced reset | 4.73 |
| of that, from rst_force falling to trk rising | 0.36 |

Cause: rst_force falls from a flip-flop on the clock edge that the gate blocks, 0.18 ns after it. The sequencer's safe gate and the trk NAND take 0.36 ns more, so tracking starts 0.54 ns into the period. It ends at the next edge, as in every conversion.

Fix: none in the circuit. The sampler has almost twice its normal tracking time. The architecture's sentence should say that the sampler tracks for the rest of that period. The release from power-down leaves pd_a's flip-flop on a clock edge in the same way, so it likely tracks for the same time, but wake does not measure this.
