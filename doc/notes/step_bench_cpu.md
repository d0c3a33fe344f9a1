# Step benches over the CI budget

CI runs each step bench on 20 mismatch samples at tt, and the whole CI has to fit 30 minutes on 8 cores, which leaves about 2 CPU-minutes a sample for sarsteps and 1.5 for coarsesteps. sarsteps took about 7 CPU-minutes and coarsesteps about 5. Every run started from t = 0 with its own operating point, after a reset that loads the circuit again, and ran to a stop set from the first run: 44 runs and 126 ns in sarsteps, 24 runs and 59 ns in coarsesteps. The time points follow the 5 ps maximum step, so the cost follows the simulated time.

Three changes cut the cost, and each leaves the thresholds where they were:

- A run pauses on the event that it waits for (`stop when` on the judged comparator, on done or on the residue edge) and resumes only for the read margin, so a run that judges decision 3 ends at about 1.1 ns instead of 2.7 ns.
- The residue goes in as the delay of its pulse source (`alter`), with no reset, and the operating point starts with gmin stepping (`option noopiter`), where the first Newton attempt always failed. An operating point took 2.6 s in place of 5.2 s.
- A search starts at the expected threshold and steps out by doubling steps until it has seen both decisions, then halves its bracket. Its probes lie on the grid of the old bisection, so it ends in the same cell.

Measured with one ngspice thread on the shared 8-core machine, with two to eight other simulations running; the two runs of each pair ran side by side. The coarsesteps samples had no such pair, and ran with the coarse bias of 84 units and a reltol of 2e-4.

| Deck at tt | Runs before | Runs after | Simulated before (ns) | Simulated after (ns) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| sarsteps, nominal | 44 | 24 | 126 | 44 | 952 | 363 |
| sarsteps, mismatch sample 1 | 44 | 38 | 126 | 71 | 950 | 558 |
| coarsesteps, nominal | 24 | 14 | 59 | 21 | 398 | 147 |
| coarsesteps, mismatch samples 1 and 2 | 24 | 14, 18 | 59 | 22, 27 | | about 145, 185 |

The thresholds and steps at tt came out the same as before to the last printed digit, nominal and on sample 1; done_latest_ns moved by 0.3 ps at most, as it is the latest of runs at slightly different residues. At nominal the thresholds lie within a picosecond or two of their expected places, and a search needs 2 to 5 runs. Under mismatch the steps spread by 5 to 15 ps, and the searches need nearly as many runs as the bisection did, so a mismatch sample of sarsteps still costs about 0.6 of what it did (0.38 at nominal), near 4 CPU-minutes against the 7 of before, and one of coarsesteps about 0.45, near 2.2 against 5. The runs cannot end before the judged comparator decides. What remains is the windows' width, the number of thresholds, and the KLU solver (`option klu`), which took 7% off one run with the same results.

Under mismatch two samples put the SAR step sigmas at 6 to 14 ps, so a later threshold could leave a window of 0.36 to 1.64 of its step and fail the run. The windows are now 0.04 to 1.96 of the step, on grids of 192, 96 and 48 cells of about 1 ps, so the bracket is the same.

## Against the budget of 1.2, 0.8 and 0.2 CPU-minutes a sample

Runs on the third cut's circuit (commit 6c8e0ce, schematic, tt), signoff sim with one process, nominal and mismatch samples 1 and 2, the machine shared with two to six other simulations; CPU is signoff's and its children's user time.

| Bench | Before: runs, CPU | After: runs, CPU | Figures |
|---|---|---|---|
| tcomp_timing, samples 1 and 2 | 14 + 3 a sample, 37.0 s | 8 + 3 a sample, 16.9 s | thresholds 641.48 and 242.31 fs before, 642.22 and 242.68 fs after; decision times within 0.02 ps, excursions within 0.01 mV, energies within 0.04 fJ |
| coarsesteps, nominal and samples 1 and 2 | 14, 18, 14; 175.0 s | 11, 15, 11; 158.6 s | every step the same to the last digit but step 1 of sample 1, 426.93 against 426.78 ps; threshold 1 of sample 1 one cell higher (-381.25 against -388.75 ps) |
| sarsteps, nominal and samples 1 and 2 | 16, 16, 27; 399 s | not changed | |

tcomp_timing now finds its threshold by false position on the decision time, from both window ends, each run stopped at the decision and altered in place of `alterparam` and `reset`, to a bracket under 20 fs (the bisection's was 1.2 fs); its three characterising runs take a 1 ps step in place of 0.5 ps. The 1 ps step moved the characterising figures by at most 0.02 ps, 0.007 mV and 0.02 fJ against a 0.5 ps run of the same search. A sample costs about 0.14 CPU-minutes, within the budget of 0.2. A run of all 20 samples with the 0.5 ps step gave a threshold sigma of 1.21 ps, as before.

coarsesteps takes its three thresholds from the taps' arrival at the flash comparators' inputs in its first run, which miss only by a comparator's offset, and goes straight to each threshold's two probes 1.5 ps outside the cell that holds the estimate; a probe on the wrong side starts that threshold's search over. Both probes see their decisions, so the bracket is proven to within 1.5 ps of the cell, not to the cell itself: threshold 1 of sample 1 lies within 1.5 ps below a cell edge and came out a cell higher. A sample costs about 0.9 CPU-minutes against 0.8; the probe runs wait for the residue edge, so fewer runs saved only 9% of the CPU.

sarsteps took the same kind of estimates from its first threshold's runs, which wait for done and so carry the edges of every later stage. They missed the later thresholds by 20 to 30 ps (100 ps: 125.7 against 105.85 ps; 50 ps: 85.6 against 54.97 ps, nominal), since every one of those runs sits within a few ps of 200 ps, where decision 1 comes late and its leg drive meets stage 2 late. With those starts sample 1 took 35 runs in place of 16 (thresholds within 0.33 ps of the old ones), so sarsteps keeps its fixed start cells. A first attempt also left the flags of the estimates at 0 to 6 (ngspice_vector_zero.md) and took 48 runs at nominal.

The step decks now take the delay-leg lines alone (bias_lines, 54 MOS in place of the bias block's 97 and the third cut's 116), which leaves sarsteps with 606 MOS in place of 668 and coarsesteps with 456 in place of 518; CPU per run follows the MOS count, so this should take about 9% and 12% off, which no run has measured yet, since the third cut's cells do not run on the new lines. sarsteps at about 2 to 3 CPU-minutes a sample on this machine, and coarsesteps at about 0.9, remain over their budgets. What is left: fewer runs for sarsteps' later thresholds (estimates from a run whose decision 1 is far from its threshold, such as the first run of the 300 and 100 ps searches for the stages after them), the read margins after each decision, and the operating point that every run solves again.
