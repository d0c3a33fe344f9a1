# Step search by the comparators' decision time

A mismatch sample of sarsteps took about 11 CPU-minutes (38 to 48 runs), and CI runs 20 of them; the twenty samples alone were most of CI's 120 minutes. Near its threshold a time comparator takes longer to decide, by its regeneration time constant times ln(1/|input|). A sweep of the residue about the first threshold at tt (sar_core, bias block, nominal) gave decision times of 658 ps at -57 ps, 723 ps at -7 ps, 757 ps at -3 ps, 809 ps at -1 ps, 796 ps at +0.9 ps, 767 ps at +1.9 ps, 744 ps at +3.9 ps and 723 ps at +7.9 ps from the threshold: 30 to 50 ps per factor e, about 35 ps.

So q_y, the decision's sign times exp(-t/35 ps), is nearly proportional to r minus the threshold over about 10 ps on either side. sarsteps now uses it to place probes (one step out to where the line through two probes on one side meets zero, then false position with the Illinois rule between the two sides) and stops at a bracket of four grid cells, both ends probed, the threshold being where q_y interpolated between them is zero. The windows, the edge check and every other check stand as before. The time constant only places probes and weights the interpolation; at ss, where it is longer, the search takes more runs but still ends in a probed bracket.

Against the searches that ended in one-cell brackets (sarsteps on the schematic at tt, the nominal circuit and mismatch samples 1 and 2, both decks run side by side with signoff sim):

| | Runs | CPU, s (wall, shared machine) | Thresholds inside the old one-cell bracket | Largest difference from the old bracket's middle |
|---|---|---|---|---|
| nominal | 24 to 16 | 384 to 231 | 5 of 7; 0.005 and 0.09 ps outside | 0.61 ps |
| sample 1 | 38 to 25 | 655 to 394 | 6 of 7; 0.23 ps outside | 0.73 ps |
| sample 2 | 40 to 25 | 653 to 359 | 7 of 7 | 0.42 ps |

The old answers carried up to half a cell (0.5 ps) of quantisation, so the two agree within what the old one resolved. The same change with the one-cell stop and no interpolation took 31 runs on both samples. KLU in place of the sparse solver took 4% off a nominal run with the same thresholds; a reltol of 5e-4 or 1e-3 took nothing off and moved one threshold by a cell. coarsesteps keeps its bisection, since its residue probes must lie just beyond a one-cell bracket of 7.5 ps: the same probe placement there left its runs as they were (32 on samples 1 and 2 together, 12 nominal, the same steps to 0.001 ps). It takes KLU as well.
