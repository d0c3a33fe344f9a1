# Step mismatch, estimated from the kit's figures

A current-starved delay mismatches as its whole delay, so each threshold's sigma comes from the full delays of the cells on both paths up to its comparator. The estimate below uses the kit's lv MOS mismatch (delvto 3.9 mV/sqrt(W L) for NMOS and 2.2 mV for PMOS, factuo 0.5% and 0.33%, and 2 nm of L), gm/I of about 7.5 /V for a leg at its working density (about 10 uA per um at L 1 um), and a middle-node slope of about 2.4 mV/ps for a 250 ps cell. It was worked by hand and has not been checked by a mismatch run.

| Contribution to one step | 200 ps (ps) | 25 ps (ps) | coarse 400 ps (ps) |
|---|---|---|---|
| legs of the slow cell (2.2, 4.5 and 1.4 um connected, L 1 um) | 5.0 | 1.6 | 8.5 |
| legs of the fast cell (5 um) | 0.7 | 0.7 | 0.7 |
| trip point of the first output inverter (about 10 mV), both cells | 4.2 | 3.0 | 5.0 |
| window, fan-out or residue-delay gates | 0.8 | 0.8 | 1.2 |
| comparator input offset, both comparators | 1.0 | 1.0 | 1.0 |
| common error of the delay-leg line | 0.8 | 0.1 | 1.6 |
| root sum of squares | 6.7 | 3.8 | 10.0 |

The cells were sized for speed and for tracking over corners, not for matching, and every step misses the 3 ps rows by this estimate. Meeting them needs about 35 um² of connected leg for the slow cell of the 200 ps step (L 4 um at four times the width, which also quadruples the switch node's capacitance) and a first output inverter of about 4 um² a device, which triples the middle node's capacitance and the current that the same delay needs. That redesign is the next step of the matching work, and the sarsteps and coarsesteps mismatch runs will check this estimate.

## Measured

sarsteps and coarsesteps with 20 fixed-seed mismatch samples at tt, schematic, this cut (the step decks of step_bench_cpu.md):

| Step | Estimate (ps) | Measured sigma (ps) |
|---|---|---|
| 200 | 6.7 | 12.5 |
| 100, first and second path | 5 | 11.3, 9.6 |
| 50, first and second path | 4.5 | 6.5, 7.1 |
| 25, first and second path | 3.8 | 5.0, 6.4 |
| coarse 1, 2, 3 | about 10 | 43.1, 25.1, 33.3 |

Every measured sigma lies above its estimate, by about twice for the SAR steps and two to four times for the coarse steps. The estimate took the comparators' offset as 1 ps; a bench of the comparator alone gives 2.1 ps for the NAND2 latch (tcomp_candidate.md), and each coarse step holds three comparators' thresholds, the narrow 0.8 and 1.4 um legs and the residue chains of ten gates each, whose mismatch the estimate counted too low. The matching redesign of the corners issue starts from these figures.
