# The pseudo-NMOS comparator fired on the last conversion's taps

The pseudo-NMOS comparator (tcomp_candidate.md) went into the coarse flash and the SAR core of a copy of this cut, with the SAR legs set again for it (sar_steps_comparator.md). sarsteps and coarsesteps passed at every corner, but conv at tt and ff gave codes only from 16 to 31, every other one 31, and 31 and 16 for the DC check's +0.3 and -0.3 V: the flash read bin 1 in every conversion (conv, tt and ff, schematic).

Cause: a 22 ns run of segment 0 at tt with the flash nodes saved. The coarse line's reset rstb_c is low for 0.29 ns after each edge, but the taps fall only when the VTC's edges p and n do, 0.24 ns into that pulse, and then through the cell's three inverters: they fell 0.09 to 0.13 ns after rstb_c had risen. With arm high and both inputs still high, the comparators fired at once on the old taps and kept that decision, since the pseudo-NMOS latch holds its state when its inputs fall, until the next arm pulse. The real edges then found c2b, c1b and c0a already set. The NAND2 latch escapes this because its state returns to undecided whenever both inputs are low, so it resets itself when the taps fall. The step decks hold rstb high throughout and never see a reset, so they could not show it.

Fix, in two parts. Each latch node has a small PMOS to vdd gated by that side's input, so that the latch returns to undecided when its inputs fall, as the NAND2 latch does; it is off while its input is high and takes no part in a decision. In a 22 ns run of segment 0 at tt (schematic) the comparators still fired on the old taps when rstb_c rose, but returned to undecided 0.16 ns after the taps fell (c2b high from 11.77 to 11.94 ns, rstb rising at 11.94 ns). The select that such a decision makes overlapped the end of the TDC reset, so the flash comparators are now armed by the TDC reset rstb (coarse's arm port) while the coarse cells keep rstb_c. In the same run rstb rose 0.18 ns after the last tap fell, no comparator fired on the old taps, and the bins read 1 and 2 as the edges say.

A tap of the new conversion that came before rstb rises would meet a comparator still held, so conv prints arm_margin_ns, the first tap of each conversion after the rise of rstb at its worst, and the project's row arm_margin holds it at 0.05 ns or more.

conv with both parts (signoff sim, schematic): at tt SNDR 34.34 dB (trim 10, ctrim 5), done at most 4.24 ns after its edge, capture margin 0.41 ns, power 1.30 mW; at ff 34.49 dB (trim 9, ctrim 6), 3.65 ns, 1.11 ns, 1.78 mW. missed_done at tt met its three rows.
