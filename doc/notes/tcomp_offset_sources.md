# Where the comparator's offset comes from

tcomp_offset.md and the sizing runs after it left about 0.45 ps of the 1.21 ps offset (tcomp_timing, 20 samples at tt) unexplained by the three device pairs' delvto, and suspected the undecided pull-ups, the output inverters, the reset and the bleeders.

Each device of one side of the third cut's comparator was moved by one kit sigma of one mismatch term at a time, in a copy of the tcomp_timing deck at tt (nominal, schematic): delvto (3.9 or 2.2 mV/sqrt(WL)), factuo (0.5 or 0.33 %/sqrt(WL)), W by 4 nm and L by 2 nm. The copy replaces each kit device by the kit's own PSP card behind a wrapper that adds these four terms, and bisects the threshold 12 times over plus and minus 2.5 ps (1.2 fs). The nominal threshold was 0.6 fs. Moving xnb instead of xna gave -568 against +566 fs, and minus one sigma on xna gave -557 fs, so the response is linear and the two sides mirror each other. The shared devices (xf, xft) moved nothing. Figures are threshold shifts for one sigma (fs); a pair's root sum of squares counts both sides.

| Device (one side) | delvto sigma (mV) | fs/mV | delvto | factuo | W | L | Pair, both sides | Share of variance |
|---|---|---|---|---|---|---|---|---|
| xna/xnb input, 2/0.13 | 7.6 | 74 | 566 | 135 | 9 | 26 | 825 | 57% |
| xnx/xny cross pair, 3/0.13 | 6.2 | 63 | 392 | 84 | 34 | 203 | 637 | 34% |
| xlx/xly load, 0.6/0.13 | 7.9 | 15 | 117 | 67 | 59 | 157 | 305 | 8% |
| xux/xuy undecided pull-up | 11.1 | 0.4 | 4 | 1 | 26 | 23 | 49 | 0.2% |
| xoa/xob inverter NMOS | 10.8 | 0.1 | 1 | 2 | 9 | 31 | 45 | 0.2% |
| xoa/xob inverter PMOS | 5.6 | 0 | 0 | 1 | 5 | 11 | 17 | 0% |
| xbx/xby bleeder, short | 8.0 | 1.2 | 10 | 6 | 23 | 1 | 37 | 0.1% |
| xbx2/xby2 bleeder, long | 2.8 | 0.4 | 1 | 0 | 0 | 1 | 2 | 0% |
| xrx/xry reset | 8.6 | 0.1 | 1 | 1 | 1 | 0 | 3 | 0% |
| xf, xft (shared) | | | 0 | 0 | 0 | 0 | 0 | 0% |

The root sum of squares is 1.09 ps against 1.21 ps from 20 samples, well within the 16% that a sigma from 20 samples carries. delvto alone gives 0.99 ps; the other 0.46 ps in quadrature comes from the same three pairs, mostly from the 2 nm length error of the 0.13 um cross pair and load (203 and 157 fs, 1.5% of their current), which does not fall with width, and from the input's mobility term. The undecided pull-ups, the output inverters, the bleeders and the reset together give 0.07 ps.

The input's 74 fs/mV is its current mismatch, not its edge's slope: one sigma of factuo (0.98% of current) moves it by 135 fs, so a millivolt costs about 0.54% of its current, as a device at a gm/I of about 5.4 /V would, integrated over about 25 ps of regeneration. The threshold thus falls with the input's area only if the input does not slow the latch, and with the cross pair's and load's length errors only through longer or separate fingers.
