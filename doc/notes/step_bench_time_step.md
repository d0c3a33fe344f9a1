# Step benches need a 5 ps maximum step

To save CPU, sarsteps was tried at a 20 ps maximum step. Against the same bisection at 5 ps (tt, nominal, 1 ps brackets), its thresholds moved by up to 3.1 ps and its steps by up to 3.2 ps, as much as the mismatch the bench is there to measure. The slow middle nodes of the SDT cells fall over 200 to 400 ps, and their trip times need the finer step. At 10 ps every threshold stayed within one bracket of the 5 ps run.

| Threshold (ps) | 200 | 300 | 350 | 375 | 100 | 50 | 25 |
|---|---|---|---|---|---|---|---|
| 5 ps step | 200.08 | 299.62 | 349.14 | 374.65 | 98.54 | 49.02 | 23.51 |
| 10 ps step | 200.08 | 299.62 | 348.14 | 374.65 | 99.54 | 50.02 | 23.51 |
| 20 ps step | 197.73 | 298.09 | 346.04 | 373.22 | 99.36 | 49.43 | 23.23 |

The CPU time hardly follows the maximum step (205 s at 20 ps, 278 s at 10 ps, 293 s at 5 ps for 44 runs on a loaded machine), because the edges, not the quiet stretches, set the number of time points. Both step benches run at 5 ps; the saving came from fewer and shorter runs instead.
