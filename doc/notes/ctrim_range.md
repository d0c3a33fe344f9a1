# Coarse step outside ctrim's range at ss and ff

conv's trim search sets ctrim so that the coarse step is 16 SAR LSBs. With ctrim's first range, 0.965 to 1.035 of the SAR line's leg current in steps of 1%, the search stopped at ss and at ff of the second cut: the step wanted a code beyond 0 at ss and beyond 7 at ff.

| Corner | Coarse step at the mid code (ps) | SAR LSB (ps) | In SAR LSBs |
|---|---|---|---|
| tt | 407 (from 415.3 ps at code 5) | 25.9 | 15.7 |
| ss | 452 | 26.7 | 16.9 |
| ff | 404 | 27.35 | 14.8 |

Cause: the coarse taps slow the cell by connecting fewer legs, 1.40 um and 0.80 um wide, where the SAR stages connect 2.2 to 5 um. The narrow legs' current per width, and with it the coarse-to-fine ratio, moves by about 7% each way from tt to ss and ff.

Fix: ctrim now switches 3, 6 and 12 units on top of 84 against the SAR line's 94, about 3% of speed a code, from 1.11 (code 0) to 0.90 (code 7); bias_trim at tt reads 1.110, 1.020 and 0.900 for codes 0, 3 and 7, within 0.03% of the units' count. A code now moves the coarse step by about 0.5 SAR LSB, so the step after trim is within about 0.25 LSB of 16. The tracking itself is not mended: a coarse tap built of the SAR's own leg widths would remove the drift, at the cost of more cells.

The same cause leaves the three coarse steps unequal away from tt, which ctrim cannot mend, since it scales all three together. The first step is p+800 against p+400, the 0.80 um tap against the 1.40 um one (coarsesteps in conv's trim search, ctrim 3, schematic):

| Corner | Step 1 (ps) | Step 2 (ps) | Step 3 (ps) | Step 1 against the mean of 2 and 3 |
|---|---|---|---|---|
| tt (first range, code 3) | 410.8 | 404.0 | 406.2 | +1.4% |
| ss | 484.2 | 439.8 | 442.5 | +9.7%, about 1.7 SAR LSBs |
| ff | 387.5 | 401.8 | 405.8 | -4.0%, about 0.6 SAR LSB |

The p+800 tap has to be rebuilt of legs as wide as the others' (issue of the corners).

## At ss, third cut

The CI run of the third cut stopped conv's and wake's trim search at ss: 16 SAR LSBs are 408.2 ps there, and the coarse step is 418.7 ps at code 0, the fastest. The SAR LSB at ss came out at 25.5 ps (sarsteps at ss: 216.5, 106.6, 49.3 and 22.2 ps), not the 26.7 ps of the table above, and the coarse steps at code 3 average 455.5 ps, so the ratio wants 1.12 of code 3's current where code 0 gives 1.095. The slow p+800 tap (step 1 at 484 ps) pulls the mean up by 14 ps, about half of the shortfall. Rebuilding that tap of wide legs, as above, and widening ctrim's range to about 0.87 to 1.17 with 4-unit steps are the two repairs; neither is made yet.

## Fourth cut

ctrim now switches 4, 8 and 16 units on top of 83, from 1.18 (code 0) to 0.88 (code 7) of the SAR line's current, about 4% a code; bias_trim at tt reads 1.169, 1.050 and 0.890 for codes 0, 3 and 7, within 0.03% of the units' count with the exponent of 0.94. A code moves the coarse step by about 0.7 SAR LSB, so the step after trim lies within about 0.35 LSB of 16. From the third cut's steps, the search wants about code 0.8 at ss, 4.5 at tt and 6 at ff, so each end keeps most of a code in hand. conv's search at ss, with the NAND2 latch still in, now finds trim 12 and ctrim 1 (coarse step 412.4 ps against 16 LSBs of 408.2 ps); the conversions at ss are still lost, since done comes after the next edge (5.27 ns after its own in the first conversion of segment 0).

Wider legs for the coarse taps were tried and not taken. With every device of the five tap cells three times as wide (slow legs of 4.2 and 2.4 um), the mean coarse step over the SAR LSB came to 12.7, 13.2 and 13.3 at tt, ss and ff, within 2.5% where the present cells move by 15%, but the steps shrank to about 330 ps and came out unequal (363, 300 and 321 ps at tt), so the leg widths and the residue delays would both have to be set again (coarsesteps, schematic, ctrim 3 of the third cut). The p+800 tap's extra delay over the others, +1.4, +9.7 and -4.0% at tt, ss and ff, is not mended by ctrim.
