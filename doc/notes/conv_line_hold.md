# The new chain's PMOS diode outlasts the bench's hold

The first conv run at tt on the new bias chain (schematic, signoff sim) gave 30.66 dB of SNDR and codes 11 and 12 for -0.3 V (ideal 8), and its coarse taps grew by about 5% from the first conversion of the record to the last (n+400 from 455.6 to 478.2 ps, where the trim search had measured 425.7 ps).

A 60 ns run of the converter with the lines saved showed why. The converter decks start with uic and hold every node of the bias block at its operating point through bench switches for 2 ns. The chain's PMOS diode vbp_d carries the gates of four long PMOS devices (xp0, xpc, the ctrim slices and the ramp reference's xpr), about 13 pF, and through the switches' 100 Ω it settled only to within about a fifth of its starting error in those 2 ns. Released, it relaxes through its own 0.75 µA branch with a time constant of about 2 µs, so vbn_crs stood 3.6 mV low at release and fell another 0.8 mV every 10 ns, and the ramp reference moved with it.

The hold switches now have 1 Ω. In the same 40 ns run vbn_crs stays within 0.1 mV of its operating point and vbp_d within 0.01 mV, with conversions running. The switches only stand in for the operating point that the always-on bias block keeps in the chip, so nothing in the design changes.
