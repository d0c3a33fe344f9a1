# Wider SAR legs lose the binary weights at ff

The SAR core needs 1.49 ns at tt and 2.26 ns at ss from the later residue edge to done, against about 1.2 ns in the budget. Each SDT cell's delay is a starved part, set by its leg current, on top of a fixed gate delay, so more leg current in sar_core alone should shorten every stage while the steps stay. Two versions were tried and tuned to the four steps at tt. Both shortened the core by 140 to 200 ps at tt, and W7.5 by 150 ps at ss, but at ff the steps no longer kept their binary ratio, nor their ratio to the coarse step, so neither went in and sar_core is unchanged.

| Version | Legs a cell | Edge switch xnin | Skew switch xsw | Base legs nb, stages 1 to 4 (um) |
|---|---|---|---|---|
| today | 5 um | 3 um | 1 um | 2.213, 2.997, 3.857, 4.497 |
| W10 | 10 um | 3 um | 2 um | 2.441, 3.484, 4.964, 6.339 |
| W7.5 | 7.5 um | 4 um, two fingers | 1.5 um, two fingers | 2.537, 3.548, 4.834, 5.877 |

W10 doubles the legs alone. In a hand deck of one cell with 10 um of legs (tt, schematic), an edge switch twice as wide made the cell slower, not faster (157 against 139 ps), since its drain and channel load the middle node about as much as its current gains. W7.5 scales both switches with the legs, drawn as two fingers with a shared drain on the middle node and on x.

## Timing

sar_timing, schematic. At tt W10 ran with its first sizes (steps 182, 84, 44, 22 ps) and W7.5 with its second (193, 90, 51, 25 ps); with the final sizes their slow stage-1 cells are about 18 and 6 ps longer. W7.5 ran at ss with its final sizes. W10 was not run at ss.

| Figure (ps) | today tt | today ss | W10 tt | W7.5 tt | W7.5 ss |
|---|---|---|---|---|---|
| cell_slow1 | 378.5 | 478.2 | 303.5 | 329.2 | 431.3 |
| cell_fast1 | 177.6 | 267.8 | 127.4 | 141.8 | 223.2 |
| window | 240.4 | 386.8 | 240.7 | 241.9 | 389.2 |
| cell_slow2 | 178.5 | 268.0 | 133.8 | 145.3 | 230.7 |
| stage3 | 298.7 | 430.1 | 248.6 | 267.5 | 394.3 |
| stage4 | 263.4 | 390.1 | 221.8 | 235.1 | 359.0 |
| done_after_l | 1492.6 | 2259.8 | 1295.9 | 1353.2 | 2110.8 |
| decision, 10 / 1 / 0.15 ps | 83 / 142 / 192 | 150 / 237 / 307 | 88 / 148 / 204 | 85 / 144 / 198 | 152 / 238 / 306 |
| leg margin, 10 / 1 / 0.15 ps | 158 / 100 / 50 | 239 / 153 / 82 | 154 / 94 / 38 | 158 / 99 / 45 | 240 / 154 / 86 |

The leg margins stay positive in every run. At tt decision 1 takes up to 12 ps longer, and the margin for a 0.15 ps input shrinks by as much.

## Steps

sarsteps, nominal, schematic. Path a is 200, 100, 50, 25 ps; path b is 100, 50, 25 ps. The last column gives the steps in units of that run's SAR LSB ((threshold 375 - threshold 25) / 14), against 8, 4, 2, 1.

| Version, corner | Path a (ps) | Path b (ps) | LSB (ps) | Path a in LSB |
|---|---|---|---|---|
| today, tt | 207.1, 103.0, 52.4, 26.5 | 104.8, 52.7, 27.2 | 26.19 | 7.91, 3.93, 2.00, 1.01 |
| today, ss | 216.3, 106.4, 53.1, 25.3 | 107.7, 52.9, 24.9 | 26.45 | 8.18, 4.02, 2.01, 0.96 |
| today, ff | 216.0, 106.5, 53.4, 26.7 | 109.3, 54.7, 28.2 | 27.06 | 7.98, 3.94, 1.97, 0.99 |
| W10, tt | 200.2, 98.8, 50.1, 24.8 | 100.0, 51.0, 25.6 | 25.02 | 8.00, 3.95, 2.00, 0.99 |
| W10, ss | 228.2, 109.5, 57.9, 28.6 | 111.3, 57.4, 28.2 | 28.06 | 8.13, 3.90, 2.06, 1.02 |
| W10, ff | 187.7, 85.0, 37.5, 17.3 | 87.2, 39.1, 16.7 | 20.20 | 9.29, 4.21, 1.86, 0.86 |
| W7.5, tt | 199.1, 98.6, 49.2, 24.7 | 99.2, 50.1, 25.6 | 24.82 | 8.02, 3.97, 1.98, 1.00 |
| W7.5, ss | 215.2, 102.1, 53.2, 25.9 | 104.0, 52.7, 25.4 | 25.95 | 8.29, 3.94, 2.05, 1.00 |
| W7.5, ff | 200.8, 93.8, 42.7, 20.9 | 97.1, 43.8, 20.0 | 22.73 | 8.83, 4.12, 1.88, 0.92 |

Every run passed sarsteps' own checks, and both versions meet sar_step100_nominal and sar_step100b_nominal at tt. At ff the first step of W7.5 is 0.83 LSB too wide for the others and that of W10 1.29 LSB, which the gain trim cannot take out, since it scales all steps alike; today's design holds them within 0.2 LSB at every corner. The SAR LSB also moves against the coarse step, which is unchanged and keeps its tt length at ff within 1.3% on two of its three taps (coarsesteps, last cut, in the README). From tt to ff it falls by 8% with W7.5 and 19% with W10, and rises by 3% today, while ctrim spans 7% in all.

## Cause

At ff the steps shrink against tt, and the smaller a step the more it shrinks: W7.5's 25 ps steps are 16 and 22% shorter than at tt, its 200 ps step 1% longer. A hand run of one cell, each with a driver of its own, did not show this: with W7.5's switches, a 13.5 ps step and a 159 ps step kept their length between tt and ff within 1% (the same hand deck, tt and ff). That run does not reproduce today's core either (its 26 ps step grew 13% at ff, against 1% in sarsteps), so the cause most likely lies with the cell in its place: its input edge comes from a window tail or from a fan-out buffer that drives two cells, and those edges follow gate delays, 0.72 times tt at ff, not the bias. With the starved part shortened, the part of each step that follows the edges is no longer small against it. This was not isolated further.

## What would work

The coarse taps and residue delays are built from the same 5 um cell, so the ratio of the coarse step to the SAR LSB holds over corners only while all three use one cell. A larger leg current would have to go into coarse.spice and residue_sel.spice as well, and the SAR steps at tt are best tuned to today's figures (LSB about 26.2 ps), which the coarse line at mid ctrim matches, rather than to 25 ps. Stronger drivers for the stage inputs in sar_core, so that the edges count for less against the starved part, were not tried.
