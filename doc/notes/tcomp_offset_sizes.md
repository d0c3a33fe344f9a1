# Comparator offset against its time and energy

The time comparator is to reach an offset sigma of 0.5 ps at about 90 fJ a decision, deciding a 0.15 ps input in 120 ps at tt. The pseudo-NMOS latch of the third cut gives 1.21 ps, 213 ps and 100 to 128 fJ, and no sizing of it came near all three.

Each device's gate was offset by 2 mV in the tcomp_timing deck at tt (nominal, schematic, threshold bisected to 8 fs), and the threshold shifts were scaled by the kit's delvto for its area. The present sizes give 72, 62 and 14 fs a mV for the input, the cross pair and the load, 0.97 ps from their delvto alone.

| Input W/L (µm) | Pair W/L (µm) | Other changes | fs/mV input / pair / load | Offset from delvto (ps) | Decision at 10 / 1 / 0.15 ps (ps) | Energy at 10 / 0.15 ps (fJ) |
|---|---|---|---|---|---|---|
| 2/0.13 | 3/0.13 | none (third cut) | 72 / 62 / 14 | 0.97 | 100 / 161 / 213 | 100 / 128 |
| 2/0.13 | 3/0.13 | drivers twice as wide | 68 / 59 / 12 | 0.91 | 98 / 158 / 210 | 100 / 127 |
| 2/0.2, two fingers | 4/0.15, two fingers | loads 1.2, foot 6, output PMOS 2 | 82 / 70 / 20 | 0.64 | 101 / 165 / 217 | 215 / 271 |
| 3/0.2 | 6/0.2 | loads 1, output PMOS 2 | 88 / 80 / 23 | 0.77 | 113 / 180 / 233 | 191 / 242 |
| 4/0.3 | 4/0.3 | none | 70 / 90 / 21 | 0.62 | 141 / 237 / 309 | 182 / 235 |

A faster input edge does not help: doubling the drivers moved the input's figure by 6%, so the threshold is set inside the latch, by how fast each input pulls its node down, not by the edge's slope. Larger devices add their capacitance to the same nodes, so every gain in offset costs decision time or energy in about the same proportion.

tcomp_timing with 20 samples at tt (signoff sim) on the two-finger variant gave 0.97 ps, against 0.64 ps from the three device pairs' delvto, so about 0.7 ps comes from other devices or from the kit's mobility, width and length terms, as in the third cut (1.21 against 0.97 ps). Which devices carry it was not isolated; the pull-ups on the inputs (xux, xuy) and the output inverters, whose trips decide when each load is cut, are the next to offset. The variant was not kept: it doubles the energy for a fifth less offset.

The three targets together need another circuit, or a budget that trades one of them; the comparator of the third cut stays.

The cells of this note were not taken into the converter; the tree keeps the third cut's cells, and its lines stand where the third cut's did (tdc_sizing.md).
