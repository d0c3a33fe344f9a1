# The pseudo-NMOS comparator fired on the last conversion's taps

The pseudo-NMOS comparator (tcomp_candidate.md) went into the coarse flash and the SAR core of a copy of this cut, with the SAR legs set again for it (sar_steps_comparator.md). sarsteps and coarsesteps passed at every corner, but conv at tt and ff gave codes only from 16 to 31, every other one 31, and 31 and 16 for the DC check's +0.3 and -0.3 V: the flash read bin 1 in every conversion (conv, tt and ff, schematic).

Cause: a 22 ns run of segment 0 at tt with the flash nodes saved. The coarse line's reset rstb_c is low for 0.29 ns after each edge, but the taps fall only when the VTC's edges p and n do, 0.24 ns into that pulse, and then through the cell's three inverters: they fell 0.09 to 0.13 ns after rstb_c had risen. With arm high and both inputs still high, the comparators fired at once on the old taps and kept that decision, since the pseudo-NMOS latch holds its state when its inputs fall, until the next arm pulse. The real edges then found c2b, c1b and c0a already set. The NAND2 latch escapes this because its state returns to undecided whenever both inputs are low, so it resets itself when the taps fall. The step decks hold rstb high throughout and never see a reset, so they could not show it.

Fix, not yet made: a small PMOS from each latch node to vdd, gated by that side's input, so that the latch returns to undecided when its inputs fall, as the NAND2 latch does. It is off while the input is high and so takes no part in a decision. The comparator stays the NAND2 latch in this cut.

On this branch the fix is in. A 22 ns run of segment 0 at tt with it: the comparators still fire on the old taps when rstb_c rises, but return to undecided 0.16 ns after the taps fall (c2b high from 11.77 to 11.94 ns, rstb rising at 11.94 ns), and the next two conversions read bins 1 and 2 as their edges say. The select that such a decision makes overlaps the end of the TDC reset, so a spurious e or l edge could pass where the delayed taps are still high; a comparator that stays in reset until its inputs have fallen, or a coarse reset that ends after the taps fall, would remove the overlap. Not run at ss or ff, nor over a whole record.

The flash comparators are now armed by the TDC reset rstb (coarse's arm port), while the coarse cells keep rstb_c. In the same 22 ns run at tt, rstb rose 0.18 ns after the last tap fell, no comparator fired on the old taps, and the bins read 1 and 2 as the edges say (c2b, c1b and c0a fell at 11.59 ns and rose again only with the next conversion's edges at 12.59 ns). rstb rises 0.97 ns after the clock edge at tt, and the earliest tap of a full-scale input comes about 1.2 ns after it, so conv should print that margin at every corner before this goes in.

conv on this branch (signoff sim, schematic): at tt SNDR 34.34 dB (trim 10, ctrim 5), done at most 4.24 ns after its edge, capture margin 0.41 ns, power 1.30 mW, DC check 55 and 10; at ff 34.49 dB (trim 9, ctrim 6), 3.65 ns, 1.11 ns, 1.78 mW. Not yet run at ss, nor wake, missed_done and the mismatch samples.
