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
