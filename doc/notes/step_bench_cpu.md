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
