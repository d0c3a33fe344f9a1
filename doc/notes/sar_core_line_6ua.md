# The third cut's SAR core on the 6 µA line

The bias chain now holds the delay-leg lines at 6 µA a 1 × 4 µm unit (0.594 V at tt), where the third cut's line stood at about 3.3 µA. sar_core was not resized for it, since its new cell does not work yet (sdt_unit_leg_charge.md), and its 5 µm legs at L 1 µm now run faster than the core was tuned for.

sarsteps at tt, nominal, schematic, with the merged bias block (signoff sim):

| Step | Path a (ps) | Path b (ps) |
|---|---|---|
| 200 | 120.4 | |
| 100 | 2.7 | 78.8 |
| 50 | 1.5 | 17.4 |
| 25 | 8.4 | 8.0 |

failed_checks is 3, and sar_timing at tt stops with its first threshold at the low edge of its 100 to 300 ps window. On sdt_cell_timing at tt the stage-1 pair of this cell gives 74 ps of skew on the 6 µA line, where sar_timing gave 200 ps on the old one.

The cause is the same charge sharing as in the unit-leg cell: at the higher line the middle node reaches its trip in 59 ps on the slow side, and most of each delay comes after the trip, from the reading inverter, so the steps no longer follow the legs. Path a's 100 ps step also loses nearly all of its skew, which points to decision 1 driving the stage-2 legs after the later side's middle node has begun to fall; this was not isolated.

The core needs its new cell before it is tuned again. Until then, the 200 ps and 100 ps rows fail on this branch.

The cells of this note were not taken into the converter; the tree keeps the third cut's cells, and its lines stand where the third cut's did (tdc_sizing.md).
