# sar_timing read the 0.15 ps decision from a threshold 0.15 ps off

sar_timing bisected its threshold at a 5 ps maximum step and ran the decisions at 1 ps. The threshold of the 200 ps step is the difference of two SDT cell delays of 180 and 380 ps, and at 5 ps it came out 0.15 ps below the 1 ps value (202.32 against 202.47 ps, pseudo-NMOS comparator, tt), so the "0.15 ps" input was about 0.01 ps. The decision times per decade of input showed it: 59 ps from 10 to 1 ps, 158 ps from 1 to 0.15 ps.

| Bisection step | threshold (ps) | decide 10 / 1 / 0.15 ps (ps) |
|---|---|---|
| 5 ps | 202.32 | 77.4 / 136.5 / 266.1 |
| 1 ps | 202.47 | 77.1 / 132.5 / 180.5 |

The bisection now runs at 1 ps, like the decisions. It costs 12 to 18 minutes a corner instead of about 8. The figures of the NAND2 latch in the README (134, 223, 330 ps at tt) came from the 5 ps bisection, so their 0.15 ps value is also too long.
