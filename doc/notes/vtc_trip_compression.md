# Full-scale compression from a high detector trip

Raising the detector trip to about 0.72 V at tt, to bring the latest edge in, compressed the transfer at full scale. dt was 775 ps at vdiff = 0.4 V against 402 ps at 0.2 V, 3.6% short of a straight line. The low side starts at only about 0.69 to 0.72 V, so with the trip at or above that level its detector was already past the trip when it was enabled at the ramp start. Its edge then came a fixed gate delay after the ramp started, whatever the input.

The trip must stay below the lowest start of the ramp node at every corner, with room for the ramp to settle after it starts. It is now 0.65 V at tt against a 0.72 V low-side start, and dt at 0.4 V is within 0.3% of twice dt at 0.2 V.
