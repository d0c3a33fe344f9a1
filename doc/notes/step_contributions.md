# Where the step sigmas of the third cut come from

The third cut's mismatch runs (schematic, tt, 20 samples) gave SAR steps of 12.5, 7.4, 5.5 and 5.0 ps (200, 100, 50 and 25 ps), coarse steps of 42.6, 28.5 and 23.6 ps and a comparator offset of 1.21 ps, against the specification's 3 ps.

`make contrib` (benches/contrib.py) takes the circuit of a step bench, moves one MOS instance at a time by one kit sigma of its delvto, of its current factor (factuo with the 4 nm of width folded in) and of its length (2 nm), and reads the step's shift from one short transient at a fixed input, with no search. For the 200 ps SAR threshold it reads the shift of the edges' arrival at the inputs of comparator c1 and, for the comparator's own devices, the difference of its two regenerating nodes at the time when 1 ps of input makes 25 mV of it, divided by that slope. For the delay-leg line it reads the threshold's shift per mV of line from one run with the line diode moved by 2 mV, and each bias device's move of the line from operating points of the bias block alone. The contributions add as a root sum of squares, since the kit draws every instance on its own.

## SAR step of 200 ps, third cut (commit 6c8e0ce), tt, nominal circuit

The threshold by arrival times is 206.6 ps; c1's difference, read at 0.608 ns, moves by 25.4 mV a ps of input and is linear over the three reads at -1, 0 and +1 ps. The line moves the threshold by 1.72 ps a mV. One process, 13.4 CPU-minutes for 122 runs.

| Group | delvto (ps) | factuo and W (ps) | L (ps) | Total (ps) |
|---|---|---|---|---|
| e cell, the slow side (base legs only) | 7.58 | 1.41 | 2.64 | 8.15 |
| l cell, the fast side | 2.62 | 0.84 | 1.71 | 3.24 |
| comparator c1 | 0.69 | 0.19 | 0.16 | 0.73 |
| bias chain to vbn_sdt | 8.49 | 4.82 | 0.23 | 9.77 |
| root sum of squares | | | | 13.14 |

Against the 12.5 ps of the 20-sample run the sum is 5% high, inside the 20% that the plan asks of the bench. The largest devices:

| Device | Size | Total (ps) |
|---|---|---|
| xbias.xn0, the mirror from the ibias diode | 3 x 0.3/4 um, 120 nA | 8.13 |
| xs.xe1.xleg, the slow cell's legs | 2.213/1 um | 6.14 |
| xs.xe1.xo1.xp, the slow cell's reading inverter, PMOS | 1/0.13 um | 4.26 |
| xbias.xps, xbias.xm0, xbias.xp0 | weak-inversion mirrors | 2.98, 2.94, 2.80 |
| xs.xl1.xo1.xp, the fast cell's reading inverter, PMOS | 1/0.13 um | 2.29 |
| xs.xe1.xo2.xn, the slow cell's second inverter, NMOS | 0.5/0.13 um | 2.26 |
| the 32 units of the line stack xbias.xsd together | 0.5/1 um each | 1.95 |

The bias chain is the largest share, 9.8 ps of the 13.1, as the review expected; xn0 alone is 0.47% of the leg current at 1.72 ps a mV. The slow cell carries most of the rest through its legs and its reading inverter, and the second inverter of each cell still counts (2.3 and 1.9 ps), since the first inverter's output is slow. The comparator's 0.73 ps agrees with tcomp_timing's 1.21 ps of offset only in order: the bench's inputs come from drivers, not cells.

## SAR step of 200 ps on this cut

The same bench on this cut, whose delay-leg lines come from stacks of the third cut's own 1/1 um leg unit in strong inversion (bias_common_error.md), with the third cut's cells (tt, nominal circuit, 2 processes): threshold 207.6 ps by arrival times, 25.2 mV a ps at c1, 1.73 ps of step a mV of vbn.

| Group | delvto (ps) | factuo and W (ps) | L (ps) | Total (ps) |
|---|---|---|---|---|
| e cell, the slow side | 7.63 | 1.41 | 2.65 | 8.20 |
| l cell, the fast side | 2.63 | 0.85 | 1.71 | 3.25 |
| comparator c1 | 0.68 | 0.18 | 0.15 | 0.73 |
| bias chain to vbn_sdt | 0.51 | 0.16 | 0.04 | 0.54 |
| root sum of squares | | | | 8.86 |

sarsteps with 20 samples at tt on this cut gives 8.76 ps, 1% below the sum. The chain's share fell from 9.8 to 0.54 ps, 0.26% of the step; in the 26-level stack of the line diode the top level counts three times the bottom one (0.20 against 0.06 ps). What is left is the slow cell's legs and its reading inverter, which the cells' sizing must take (tdc_sizing.md).

## Coarse step 1 on this cut

The same bench on this cut (tt, nominal circuit): threshold -391.8 ps, 3.10 ps of step a mV of vbn_crs.

| Group | delvto (ps) | factuo and W (ps) | L (ps) | Total (ps) |
|---|---|---|---|---|
| p+400 tap cell | 14.46 | 2.55 | 3.78 | 15.16 |
| p+800 tap cell | 32.89 | 6.15 | 5.51 | 33.91 |
| p+400 chain | 2.51 | 1.00 | 1.63 | 3.16 |
| p+800 chain | 2.50 | 1.00 | 1.62 | 3.14 |
| mux, e side | 2.38 | 0.94 | 2.78 | 3.78 |
| mux, l side | 2.37 | 0.92 | 2.78 | 3.77 |
| bias chain to vbn_crs | 2.37 | 0.57 | 0.14 | 2.44 |
| root sum of squares | | | | 37.87 |

coarsesteps with 20 samples at tt on this cut gives 45.5 ps, 17% above the sum, inside the 20% the bench must hold; the chains and the mux, which the bench reads only for this step, come to about 7 ps together. The chain's share fell from 17.6 to 2.4 ps (0.61% of the step, on the coarse line's two 78 um2 stacks), and the two tap cells are now nearly all of it.
