# Comparator offset: sizing against the sources

tcomp_offset_sources.md put 57% of the third cut's offset variance in the inputs, 34% in the cross pair and 8% in the loads, with the pair's and the loads' 2 nm length error a third of their share. Each sizing below was judged by the same one-sigma runs on the input, pair and load (delvto, factuo, W, L; 12-step bisection at tt, nominal), with 45 fs a side for the other devices, and by tcomp_timing at tt, nominal (hand runs of the same deck). Fingers are separate instances, so each has its own length error and the length term falls as the square root of their number; delvto and factuo are those of the whole area either way.

| Sizing | Input W/L (µm) | Pair W/L (µm) | Load W/L (µm) | Offset, estimate (fs) | Decision 10 / 1 / 0.15 ps (ps) | Energy 10 / 0.15 ps (fJ) |
|---|---|---|---|---|---|---|
| third cut | 2/0.13 | 3/0.13 | 0.6/0.13 | 1088 | 100 / 161 / 213 | 100 / 128 |
| longer L | 2/0.2 | 3/0.2 | 0.6/0.13 | 1032 | 118 / 192 / 255 | 118 / 153 |
| wide input | 4/0.13, 2 fingers | 3/0.13, 2 fingers | 0.6/0.13 | 763 | 98 / 166 / 224 | 109 / 139 |
| wide pair | 2/0.13 | 6/0.13, 2 fingers | 0.6/0.13 | 1165 | 104 / 172 / 229 | 142 / 174 |
| wider input | 6/0.13, 3 fingers | 3/0.13, 2 fingers | 0.6/0.13, 2 fingers | 711 | 103 / 176 / 239 | 119 / 153 |
| wide input, long pair and load | 4/0.13, 2 fingers | 4/0.15, 2 fingers | 0.9/0.2 | 718 | 102 / 171 / 231 | 130 / 162 |
| chosen | 6/0.13, 3 fingers | 4/0.15, 3 fingers | 0.9/0.2 | 642 | 107 / 182 / 249 | 140 / 175 |

The input sets the current only where it is narrow against the pair: with the input three times as wide as before and the pair as it was, the input's one-sigma shift fell from 566 to 305 fs, more than its area alone would give (327 fs), and the pair's own share barely moved. A wider pair does the opposite: the input's share grows (688 fs) because the pair no longer limits the current. Longer inputs and pairs at the same width slow the latch and gain little. Widening the loads' and the pair's length (0.2 and 0.15 µm, in fingers) takes most of the length error out.

The chosen sizing had its reset devices widened to 1 µm (tcomp_reset_wide_inputs.md), and tcomp_in, the dummy input of the coarse flash's taps, followed the input from 1.8 to 5.4 µm. Its figures are below.

| Chosen comparator | tt | ss |
|---|---|---|
| Offset sigma, 20 samples | 663 fs (third cut 1210 fs) | not run |
| Decision, 10 / 1 / 0.15 ps | 108 / 184 / 252 ps (third cut 100 / 161 / 213) | 192 / 303 / 393 ps (third cut 174 / 262 / 333, hand run) |
| Energy, 10 / 0.15 ps | 138 / 174 fJ (third cut 100 / 128) | 107 / 133 fJ (third cut 78 / 97, hand run) |
| Reset, arm low to output at 0.1 V | 184 ps | 283 ps |

(tcomp_timing, signoff sim, schematic: nominal at tt and ss, 20 fixed-seed samples at tt; the third cut's ss figures from a hand run of the same deck at 1.08 V and -20 °C.) The 20 samples' sigma agrees with the estimate (642 fs), and a sigma from 20 samples carries about 16%. The 0.15 ps decision is 1.18 times the third cut's at tt and the energy 1.36 times; the plan's 0.5 ps, 90 fJ and 120 ps are still far, and every sizing here traded decision time and energy for offset in about the same proportion, as tcomp_offset.md found.

This comparator was not taken into the converter yet: with it the SAR's 100, 50 and 25 ps steps grow by 6 to 7 ps (sarsteps at tt, nominal: 206.9, 109.1, 59.6, 33.3 ps and 110.0, 62.0, 32.9 ps on the second path), so the SAR legs must be set again (tcomp_wide_input_steps.md), and the residue mux margin of bin 1 falls to -2.2 ps at tt (tcomp_wide_flash_margin.md). spice/cells.spice keeps the third cut's comparator until both are mended.
