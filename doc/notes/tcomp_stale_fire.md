# The pseudo-NMOS comparator fired on the last conversion's taps

The pseudo-NMOS comparator (tcomp_candidate.md) went into the coarse flash and the SAR core of a copy of this cut, with the SAR legs set again for it (sar_steps_comparator.md). sarsteps and coarsesteps passed at every corner, but conv at tt and ff gave codes only from 16 to 31, every other one 31, and 31 and 16 for the DC check's +0.3 and -0.3 V: the flash read bin 1 in every conversion (conv, tt and ff, schematic).

Cause: a 22 ns run of segment 0 at tt (schematic) with the flash nodes saved. The coarse line's reset rstb_c is low for 0.29 ns after each edge, but the taps fall only when the VTC's edges p and n do, 0.24 ns into that pulse, and then through the cell's three inverters: they fell 0.09 to 0.13 ns after rstb_c had risen. With arm high and both inputs still high, the comparators fired at once on the old taps and kept that decision, since the pseudo-NMOS latch holds its state when its inputs fall, until the next arm pulse. The real edges then found c2b, c1b and c0a already set. The NAND2 latch escapes this because its state returns to undecided whenever both inputs are low, so it resets itself when the taps fall. The step decks hold rstb high throughout and never see a reset, so they could not show it.

Fix, not yet made: a small PMOS from each latch node to vdd, gated by that side's input, so that the latch returns to undecided when its inputs fall, as the NAND2 latch does. It is off while the input is high and so takes no part in a decision. The comparator stays the NAND2 latch in this cut. The branch tcomp-pseudo-nmos holds the comparator with this fix and the SAR legs set for it: in a 22 ns run of segment 0 at tt the comparators still fire on the old taps when rstb_c rises, but return to undecided 0.16 ns after the taps fall, just before the TDC reset ends, and the next two conversions read their bins right. On the branch the flash comparators are now also armed by the TDC reset rstb instead of rstb_c: in the same run rstb rose 0.18 ns after the last tap fell and no comparator fired on the old taps. conv on the branch converts: SNDR 34.34 dB at tt and 34.49 dB at ff, done at most 4.24 and 3.65 ns after its edge, capture margin 0.41 and 1.11 ns, power 1.30 and 1.78 mW (signoff sim, schematic). The branch has not been run at ss, nor through wake, missed_done or the mismatch samples, and the margin from rstb to the earliest tap of a full-scale input (about 0.2 ns at tt by hand) is not yet printed by a bench.
