# Sequencer first cut

In the first sequencer the transmission gate of the latch-based clock gate was written with its gate and source swapped, and the clamp output was inverted, so the converter ran during power-down and clamped its ramp nodes while converting (sequencer bench at tt). Both were corrected.

The same run showed the pin-to-sampler path at seven gates (trk fell 0.42 ns after the clock edge) and the TDC reset released 0.33 ns after the edge, because it ended with the capture clock, which the gated clock clears. hold is now one NAND3 of the gated clock, its enable and the edge latches, and the TDC reset ends on the clock pin itself: trk falls 0.29 ns and the TDC is armed 0.27 ns after the edge.
