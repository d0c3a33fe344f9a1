# SAR steps grew again with the wider comparator input

With the comparator of tcomp_offset_sizing.md (inputs 6 um in three fingers) and the SAR legs unchanged, sarsteps at tt (signoff sim, nominal, schematic) gave 206.9, 109.1, 59.6 and 33.3 ps, and 110.0, 62.0 and 32.9 ps on the second path, against 207.1, 103.0, 52.4 and 26.5 ps and 104.8, 52.7 and 27.2 ps with the third cut's comparator (figures of the third cut's README, not run again here). No check failed and step100 stays within 90 to 110 ps, but step100b reads 110.001 ps, just over its row, and the smaller steps grew by about 6 to 7 ps each, so the binary ratios are lost: the SAR LSB rose from 26.2 to 29.1 ps.

Cause, not isolated by a run: the same as in sar_steps_comparator.md, where the 2 um input first made the steps grow. Each cell output drives an NMOS gate whose drain falls while the edge is still rising, so the cell's load changes during its own edge, and the input is now three times as wide. The 200 ps step did not move, so the effect adds about the same time to each of the smaller stages' steps rather than scaling them.

Fix, not made: the base legs of stages 2, 3 and 4 must be set again for this comparator, as in sar_steps_comparator.md (two rounds of sarsteps at tt), and conv's trim search run after it; coarsesteps and conv were not run with this comparator. Until then the wider comparator must not be taken into the converter.

The comparator of this note is the wider one of tcomp_offset_sizing.md, not yet in the converter.
