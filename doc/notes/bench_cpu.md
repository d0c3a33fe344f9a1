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
