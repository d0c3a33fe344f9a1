# The residue mux lost its margin with the wider comparator

flash_timing at tt (signoff sim, nominal, schematic) with the comparator of tcomp_offset_sizing.md gave residue mux margins of 5.4, 72.8, -2.2 and 4.4 ps (bins 3, 2, 1, 0) against 34.7, 101.9, 32.0 and 34.5 ps with the third cut's comparator (residue_mux_direct.md), with no failed check. Bin 1's select now reaches its gate 2.2 ps after the delayed tap, so a residue near that threshold would leave the mux late or from the wrong pair.

Cause: the middle flash comparator, read at its outputs, decides in 133, 201 and 269 ps for 10, 1 and 0.15 ps inputs against 121, 173 and 226 ps; the 43 ps lost at 0.15 ps is about all of the 30 to 34 ps that bins 3, 1 and 0 had. The flash's taps also drive three times the input gate each (and tcomp_in follows), which slows the taps themselves.

Fix, not made: either the delayed taps of the residue selector wait about 40 ps longer, which moves the conversion's timing and its power, or the comparator wins back its speed. Until one is done the wider comparator must not be taken into the converter; sar_timing at tt keeps a positive leg margin of decision 1 (156, 87 and 22 ps for 10, 1 and 0.15 ps, against 160, 102 and 52 ps), and ss was not run.

The comparator of this note is the wider one of tcomp_offset_sizing.md, not yet in the converter.
