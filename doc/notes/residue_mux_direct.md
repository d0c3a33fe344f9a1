# Residue mux gated by the comparators themselves

Every residue edge waits in a chain of gates until the flash decision that selects its pair has reached the mux. The select passed a decode (a NAND2 or an inverter, then an inverter) before the mux NAND2, so the chains were ten gates long and the bin-2 pair's two inverters longer than its head and tail.

The decode is gone: each mux gate is a NAND2 or NAND3 of the delayed tap and the comparator outputs that select its pair (bin 3: c2a; bin 2: c2b and c1a; bin 1: c1b and c0a; bin 0: c0b), so a pair still opens only when both of its comparators have decided its way, and an undecided comparator selects nothing. The chains lose two inverters each and the bin-2 chain keeps only its head and tail. Every delayed tap drives one NAND2 and one NAND3 input, with dummies where the mux has one of them only, and within a bin the e and l gates are of one kind.

flash_timing gives the margin from the later comparator output that opens a pair's gates to the delayed tap at the gate, 0.15 ps from the threshold that decides it (schematic; hand runs at tt and ss, signoff sim at ff):

| Margin (ps) | bin 3 | bin 2 | bin 1 | bin 0 |
|---|---|---|---|---|
| decode, tt | 42.7 | 99.4 | 21.5 | 43.5 |
| decode, ss | 80.6 | 150.5 | 46.6 | 79.4 |
| direct, tt | 34.7 | 101.9 | 32.0 | 34.5 |
| direct, ss | 67.1 | 157.2 | 64.1 | 66.6 |
| direct, ff | 22.1 | 64.9 | 19.4 | 22.6 |

The comparator outputs carry twice the load, so the middle comparator's decision, read at its outputs, is about 11 ps slower at tt (121, 173 and 226 ps for 10, 1 and 0.15 ps) and 14 ps at ss (201, 277 and 352 ps). The selects now reach the mux about two gates sooner, so every residue edge leaves about two inverters earlier (about 60 ps at tt); conv has not yet run with it, only coarsesteps at ss (steps 465.9, 421.6 and 426.7 ps, no failed check, against 467.7, 421.7 and 426.8 ps before).

flash_timing itself had three faults. Its threshold search ran at a 5 ps step and its margin runs at 2 ps, so the margin runs' inputs were not 0.15 ps from their thresholds: bins 3 and 0 decided the other way and gave no figure. Each run's reset loads the circuit again and drops `option noopiter klu`, so at ss, with the NAND3 stacks' floating middle nodes, no operating point converged; the option now follows every reset. Its bisection did not check its window's edges; a threshold at an edge now counts as a failed check.
