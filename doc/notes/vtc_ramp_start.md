# Ramps started by the edge-latch reset

A 17 ns run of segment 0 at tt (schematic, the merged pseudo-NMOS comparator) with the sequencer and VTC nodes saved gave this timeline after the clock edge: trk fell at 0.27 ns, the ramp pin rose at 0.43 ns, but the sinks began to pull the sampled nodes only at about 0.51 ns, when dump fell. dump is NAND (ramp, qb), and qb of the last conversion's edge latch stays low until the reset pulse clears it: the pulse left the sequencer 0.30 ns after the edge, reached rst_e through two more inverters at 0.38 ns, cleared q at 0.42 ns and qb after it. The raw edges then came 0.94 to 1.79 ns after the clock edge, where the budget allows 0.25 to 1.3 ns, and the detector took about 0.36 ns more from the sampled node's crossing of 0.68 V to p.

Fix: rst_e is a NAND2 of its own on the pulse, two gates ahead of the buffers of the TDC reset, and dump is now not (ramp and (qb or rst_e)), so the sinks start while the edge latch is still being cleared. The clock's side of the trk NAND2 and NAND3 is wider. In the same run trk fell at 0.21 ns, rst_e rose at 0.30 ns, the ramp pin at 0.34 ns and dump fell at 0.43 ns, and p and n of the conversion at 11 ns came 84 and 117 ps earlier (the sample itself moved with trk). The switches open about 73 ps after trk at tt and 117 ps at ss, and the ramp pin still follows trk by 130 ps at tt, so the sinks still start on open switches. The same run with each block on its own supply drew 957 uA from vdd against 949 uA before, 8 uA more in the sequencer and 4 uA in the vtc. A stronger ramp NOR2 and dump gate brought dump in by another 42 ps and p by 18 ps for another 10 uA, and was not kept.

conv at tt with the stronger ramp gate (signoff sim, schematic): latest done 4.08 ns against 4.24, capture margin 0.57 ns against 0.41, SNDR 33.81 dB at trim 11 against 34.34 dB at trim 10 (the VTC's span at trim 4 rose by 1.4%, so the search chose the next code), HD3 -49.0 against -53.5 dBc, power 1.36 mW against 1.30 (1.17 analog with ibias, 0.19 logic).

The first coarse tap now comes sooner after the rise of rstb, which arms the flash, so conv prints that margin (arm_margin_ns, tcomp_stale_fire.md).
