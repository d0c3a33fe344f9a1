# Unequal loads on the delayed taps

In the residue selector the delayed tap of n drives three NAND inputs (bins 2, 1 and 0), while the others drive one or two. The extra load delayed e against l, and the residue came out 6 ps off the tap difference (hand run at tt, dt = 12.5 ps). A dummy inverter did not fix it, because an unselected NAND input does not load like an inverter.

Every delayed tap now drives three NAND2 inputs, unused ones as dummy NAND2s with their select tied low. The mux then adds about 1 ps. The p input of the coarse line also drives three cells against two on n, which put 4 ps between the taps, and n now carries a dummy cell input.
