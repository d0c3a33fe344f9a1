# Time step of the converter benches

benches/step_check.py ran the first conv segment at tt (trim 7, ctrim 2) at a 10 ps and a 2 ps maximum step, shortened to its first warm-up and three measured conversions (33.5 ns), because the whole segment at 2 ps did not fit in the session. Two of those conversions were lost at both steps (conv_start_taps.md), so three conversions, with the one at edge 1, were compared.

| Difference, 10 ps against 2 ps | Largest (ps) |
|---|---|
| tp - tn, the input time | 0.13 |
| p edge | 4.24 at edge 1, 0.70 after |
| n edge | 4.24 at edge 1, 0.59 after |
| done | 6.93 |

The input time agrees within the 0.2 ps limit, so conv keeps 10 ps. The edges themselves move together by up to 0.7 ps, and done by up to 7 ps, which the timing figures (done_latest_ns, capture_margin_ns) carry as error; it is small beside their margins of tenths of a nanosecond. The check should be repeated on a whole segment once the start-up no longer loses conversions. The 10 ps run cost 5.7 CPU-minutes and the 2 ps run 10.7, so the step sets only half the cost; the edges set the rest.

## Tolerance (second cut)

On the second cut the time points of a conv transient come from Newton rejections and the logic's events more than from the maximum step: the first 20 ns of a segment at tt took 3824 accepted and 1260 rejected points at a 10 ps step, and 3498 and 1284 at 20 ps. The relative tolerance sets the cost instead. The first 32 ns of segment 0 (trim 11, ctrim 5, four conversions) were run at tt against a reference at a 2 ps step and reltol 1e-4; the table gives the largest difference over the four conversions.

| Run | User CPU (s) | p - n, the input time (ps) | Coarse tap edges (ps) | done (ps) |
|---|---|---|---|---|
| 10 ps, reltol 1e-4 (first cut's setting) | 552 | 0.12 | 1.1 | 6 |
| 10 ps, reltol 2e-4 | 365 | 0.14 | 1.7 | 14 |
| 10 ps, reltol 3e-4 | 330 | 0.21 | 2.1 | 16 |
| 10 ps, reltol 1e-3 | 248 | 0.37 | 3.2 | 50 |
| 20 ps, reltol 1e-3 | 261 | 0.63 | 4.6 | 38 |
| 20 ps, reltol 1e-3, trapezoidal | 177 | 0.70 | 4.1 | 23 |

The project's options are now reltol 2e-4 at a 10 ps step: the input time stays within the 0.2 ps limit for two thirds of the CPU time. Without the logic's co-simulation the same 20 ns took 10440 iterations instead of 17149, so a third of the converter's time points follow the digital events.

## XSPICE truncation tolerance

ngspice sets trtol to 1 in place of 7 whenever a deck holds XSPICE devices, as every converter deck does for the logic's co-simulation ("Reducing trtol to 1 for xspice 'A' devices" in each log). That, not the logic's events, made the converter decks take a third more iterations than decks without the logic: dropping the seven code outputs' bridges and buffers from a segment left the iteration count within 1%. The option xtrtol sets the tolerance that such decks use.

Copies of the first 32 ns of conv segment 0 at tt (schematic, hand-edited copies of that run's deck) (trim 11, ctrim 4, five conversions compared, two to four other runs on the machine) were run against a reference at a 2 ps step, reltol 1e-4 and trtol 1; reltol was 2e-4 in the others.

| Run | Iterations | Accepted / rejected points | User CPU (s) | p - n (ps) | Coarse tap edges (ps) | done (ps) |
|---|---|---|---|---|---|---|
| 10 ps, trtol 1 (the last cut's setting) | 23302 | 5148 / 1700 | 432 | 0.15 | 6.5 | 13 |
| 10 ps, xtrtol 7 | 12403 | 3443 / 92 | 234 | 0.26 | 10.6 | 45 |
| 10 ps, xtrtol 3 | 15566 | 3798 / 687 | 295 | 0.51 | 8.5 | 39 |
| 20 ps, xtrtol 7 | 11845 | 2398 / 649 | 206 | 0.88 | 12.1 | 63 |
| 10 ps, xtrtol 7, reltol 1e-4 | 14890 | | 296 | 0.47 | | 32 |
| 7 ps, xtrtol 7 | 16254 | 4765 / 53 | 323 | 0.08 | 2.5 | 29 |
| 5 ps, xtrtol 7 | 20942 | 6558 / 21 | 400 | 0.10 | 2.7 | 14 |

With trtol at 7 the maximum step sets the time points again, and a 10 ps step misses the 0.2 ps limit; 7 ps meets it with a third fewer iterations than the last cut's setting. The converter decks now run at 7 ps with xtrtol 7; the VTC span decks of the trim search, which hold no XSPICE device, stay at 10 ps. done moves by up to 29 ps against 13, which the timing figures carry as error.
