# Tap delays after a wake release read from a conversion of another input

wake compared the coarse tap delays of the first and the last conversion after release and found the n+400 tap 1.9% longer at the end (wake, tt and ff, schematic). The first conversion with all its taps is the one at the edge after release. Its code is not valid: its sample was taken while the converter left the safe state, and it converted about zero (p - n = -0.3 ps) where the DC input gives +406 ps. The tap delays depend on where the other edge lies: in the same run n+400 read 430.9 ps for p - n near zero and 439.5 ps from the next conversion on, 2% apart, while p+400 and p+800 moved by 0.5% and 0.3%. So the row measured the input, not the delay-leg line.

Fix: wake reads the taps from the first conversion with a valid code onwards. Read again from the files of the same wake run at tt (schematic), n+400, p+400 and p+800 change by -0.13, +0.04 and +0.06% after a release 0.3 ns after an edge and by -0.16, 0.00 and +0.02% after one at 2.6 ns.

conv's tap rows compare two conversions of the sine record, whose inputs differ, so they carry part of this input dependence as well.
