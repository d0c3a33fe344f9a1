# CPU cost of the converter benches

Measured at tt on the first transistor cut (about 1240 MOS in the converter, with jontra_ctrl as RTL), one ngspice thread a run, on the shared 8-core machine with four to eight other simulations running. CPU time is the process's own.

| Run | Simulated | CPU | Per simulated ns |
|---|---|---|---|
| conv segment, 16 conversions, 10 ps step | 98.7 ns | 20.5 to 23.3 min | 12.5 to 14.2 s |
| step_check, 3 conversions, 10 ps / 2 ps | 33.5 ns | 5.7 / 10.7 min | 10.2 / 19.2 s |
| VTC span (core without the logic), 10 ps | 46 to 51 ns | 4.8 min | 5.6 s |
| sarsteps deck, 44 runs of sar_core and bias, 5 ps | | 4.9 to 7.2 min | |
| coarsesteps deck, 24 runs (30 runs), 5 ps | | 4.0 min (6.1 min) | |

conv at tt ran for 60 minutes with two runs at a time and used 114 CPU-minutes, when signoff stopped it in its DC run. At one corner it needs about 20 CPU-minutes for the trim search (both step decks and two spans), 4 x 22 for the sine and 9 for the DC run: about 117 CPU-minutes against the 40 of F8, and wake about 80 (the same search, a 65 ns reference run and two runs of 175 ns). The segment split (four of sixteen, start-up in two periods from the operating point) took the simulated time from 672 to 395 ns a record; the rest has to come from the circuit, since the time points follow its edges, not the maximum step: a 2 ps step cost only twice a 10 ps one. At 40 CPU-minutes a corner the record needs about 4 s a simulated ns, a third of today's figure. The step decks need about 2.6 s a run to stay within 2 CPU-minutes a sample; they take 6 to 8 s.

## Second cut

The second cut's converter took about 16 s of CPU a simulated nanosecond at reltol 1e-4 (the first 20 ns of a segment at tt, with the machine shared). The iterations, not the maximum step, set that cost: 17149 iterations for 3824 accepted and 1260 rejected time points, about 16 ms an iteration for about 1000 transistors, and a third of the iterations follow the logic's co-simulated events. reltol 2e-4 takes a third off (time_step.md). conv and wake at one corner now share one trim search (benches/trim.py keeps the result under build/trim_search, keyed by every file that the search reads), and the step decks stop each run at the decision that it judges (step_bench_cpu.md).

| Bench, one corner | Simulated (ns) | CPU (min), estimate |
|---|---|---|
| trim search: sarsteps, coarsesteps, two spans | 44 + 21 + 2 x 46 | about 15 |
| conv: four segments and the DC run | 4 x 102 + 36 | about 75 |
| wake: reference and two releases | 46 + 2 x 171 | about 65 |
| sarsteps, one mismatch sample | 71 | about 4 |
| coarsesteps, one mismatch sample | 25 | about 2.2 |
| missed_done, tt | 54 | about 12 |

A whole sign-off thus needs about 600 CPU-minutes, about 80 minutes on 8 cores, against the 240 of the budget. Two cuts follow from that. wake watches its late-phase release for 50 ns (10 periods) and its early-phase release for 155 ns, since the long run alone shows that the code holds. conv's segments and DC run and wake's runs stop at the first forced reset (a bench B source follows rst_force from 2 ns on, and `stop when` ends the run there), because a lost conversion spoils the record anyway: at ss, where done comes after the period, both benches end within a few periods. A 36 ns run at tt with one done held low stopped at the forced reset and reported it; a 22 ns run without it ran through. The rest has to come from fewer transistors and fewer events in the converter.

## Third cut

The CI run of the second cut did not finish within its 120 minutes. Two causes stood out. ngspice ran every converter deck at trtol 1, as it does whenever XSPICE devices are present, and a mismatch sample of sarsteps took about 11 CPU-minutes (628 s alone on the machine for sample 1, 38 runs of 15 to 17 s, each about 270 Newton iterations of operating point and a transient of 1 to 2.3 ns). The converter decks now keep trtol at 7 on a 7 ps step (time_step.md: a third fewer iterations, the input time closer to the reference than before), and sarsteps places its probes by the comparators' decision time (step_bench_search.md: 25 runs a sample in place of 38 to 40, about 6 CPU-minutes).

Runs at tt on this cut (schematic, signoff sim), with eight to twelve simulations sharing the 8 cores:

| Run | Wall time |
|---|---|
| conv, whole bench (trim search, four segments, DC run, logic power) | 43 min |
| one conv segment (96 ns) | 16.5 min |
| wake, whole bench (search shared with conv) | 37 min |
| sarsteps, nominal / mismatch sample | 3.9 / 6.0 to 6.6 min |

The logic power run (the synthesised netlist on the kit's cells over the whole record) took about 13 minutes of wall time after the segments. Copies at a 50 and a 100 ps maximum step in place of 20 ps took 544 and 475 s of CPU with two other runs on the machine, and gave dvdd currents of 133.05 and 132.90 uA against 133.15; the 20 ps run was not timed alone, so the step stays. A whole sign-off now needs about 490 CPU-minutes by these figures: conv about 85 a corner at tt and ff and 25 at ss, where it stops at the first forced reset; wake about 45 at tt and ff; 20 sarsteps samples about 120; 20 coarsesteps samples about 50. That is about an hour on 8 cores, twice the budget.

## Fourth cut

The whole CI run of this cut took 5990 s on this machine's 8 cores (spec 5609 s, faults 330 s), against 5812 s for the third cut. ctrim's wider range lets the trim search at ss choose its codes, and conv and wake at ss then stop at the first forced reset, since done comes after the next edge. Once ss converts, its conv and wake add about 130 CPU-minutes, and CI would pass 120 minutes unless the converter benches get cheaper first.

## Fifth cut

The whole CI run of this cut took 4917 s of wall time and 566 CPU-minutes on this machine's 8 cores (spec 4873 s), with one hand simulation beside it for its first 30 minutes. conv and wake at ss still stop at their first forced reset. ngspice's KLU solver ran a 17 ns converter deck only 4% faster than SPARSE (power_breakdown.md), so the solver is not the lever; the cost lies in the device evaluations of about 1300 transistors.

## Sixth cut

The whole CI run of this cut, on a fresh clone of commit 6ab8a1b with an empty HOME, took 2869 s of wall time and 318 CPU-minutes on this machine's 8 cores (spec 2703 s, faults 138 s), against 4917 s for the fifth cut. conv and wake at ss still stop at their first forced reset. Wall time of each bench, from its run folder's first and last files, with everything sharing the 8 cores:

| Bench | Wall time |
|---|---|
| conv, tt / ff / ss | 42.1 / 41.8 / 19.4 min |
| wake, tt / ff / ss | 39.5 / 38.9 / 18.1 min |
| pdcur, ff | 23.5 min |
| sarsteps, nominal / each of 20 samples | 1.1 min / 2.5 to 10.6 min |
| coarsesteps, nominal / each of 20 samples | 0.7 min / 33 to 57 s |
| tcomp_timing, each of 20 samples | 5 to 6 s |
| missed_done, tt | 3.1 min |
| flow, logic | 0.8 min, under a minute |

The step decks now take the delay-leg lines alone, tcomp_timing and coarsesteps search by false position and from the taps' arrival (step_bench_cpu.md), and conv's and wake's trim search shares one result, so the converter benches set the run's length: conv and wake at tt and ff alone are about 160 of the 318 CPU-minutes.
