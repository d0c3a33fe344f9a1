# The 1 × 4 µm unit leg shares more charge than it conducts

The matched SDT cell was to be built from the unit leg of the delay-leg lines, one sg13_lv_nmos of W 1 um and L 4 um at about 6 µA (gate 0.597 V at tt), with counts of units set by the Matching section's formulas: 23 base and 46 skew units for the slow and fast side of the first SAR stage, a reading inverter of 2.4 × 1.2 µm (NMOS) and 1.6 × 0.65 µm (PMOS), and the edge switch above the legs as in the third cut. The cell does not work: the two sides differ by 23 ps where 200 ps was meant.

## What was run

All hand decks of one cell at tt and ss (schematic, nominal, 1.2 V and 27 C at both), the line from a unit leg as diode at 6 µA with 20 pF, the loads of sdt_cell_timing (a comparator input, a stage-2 cell, a window head).

| Cell (23 base, 46 skew units) | slow (ps) | fast (ps) | skew (ps) | mid to the trip, slow / fast (ps) | energy, slow / fast (fJ) | line kick (mV) |
|---|---|---|---|---|---|---|
| switch above the legs, tt | 403.6 | 380.7 | 22.9 | 44.2 / 43.1 | 126 / 131 | 4.8 |
| switch above the legs, ss (1.2 V, 27 C) | 459.3 | 431.8 | 27.5 | 53.3 / 51.9 | 121 / 125 | 4.5 |
| the same with 200 fF more on mid, tt | 1236.8 | 602.8 | 634.0 | 731 / 210 | 389 / 407 | 13.3 |
| switch below the legs, drains on mid, tt | 1921.9 | 1669.2 | 252.6 | 1443 / 1261 | 398 / 565 | 37.0 |

With the switch above the legs the middle node falls to the trip (0.46 V) in 44 ps on either side, through charge sharing with the legs' drains, and the legs' current hardly counts. A second deck put 1 pF on mid to measure the sharing alone: in the first 60 ps after the switch closes, mid gives 2.5 fC a unit leg at tt and 2.0 fC at ss (0.8 fC with one unit, mostly the switch), while a unit conducts 6.07 µA, so 1.8 fC in 300 ps. With 150 fF on mid and 23 units, mid reached 0.5 V in 188 ps where C ΔV / I gives 780 ps, and 1 mV on the line moved that delay by 1.1%, twice the leg's own 0.52% a mV, because the shared charge mismatches too.

## Cause

The unit leg's channel holds about 14 fF/µm² × 4 µm² × 0.22 V, some 12 fC, and moves about a third of it between triode (drain at vss between edges) and saturation, about 4 fC in all of which the drain takes most within the first 60 ps. At 6 µA a unit that is the charge of 400 to 600 ps of conduction, longer than the fall of every SAR cell (300 ps for the slow side of the first stage, 12 to 37 ps in the last). The switch below the legs avoids the sharing on mid but must form the legs' channels at each edge: the fall takes 1.3 to 1.4 ns and the line's gate side gives 37 mV. No order of switch and legs avoids moving the channel charge, short of keeping the legs conducting between edges. Put another way, the unit's own time constant C_gs / g_m is about 37 fF / 31 µS, 1.2 ns, four times the longest fall it is to set.

The Matching section's energy figures count the reading inverter's gate on mid and not the legs' channel. For the first stage's slow side (t_fall 300 ps, 0.7 ps from the legs) the legs need about 75 µm² at 5.2 /V, 23 units with the kit's factuo and width terms, whose channels give 60 to 80 fC to mid at each edge, against the 38 fC that mid spends on its fall in the plan (55 fF, 0.7 V).

## What would fix it

Not done; it changes the interface shared by the coarse line, the residue delays and sar_core, and the budgets. The legs' charge has to stay small against the fall charge, about a fifth, so the fall charge is at least 5 × 23 × 3 fC, some 0.35 pC, and in 300 ps that is about 1.1 mA.

- A shorter unit of the same area, L 1.4 µm and W 2.8 µm, carries about eight times the current at the same overdrive and shares the same charge: 23 such units give the 1.1 mA, and mid needs about 0.5 pF, about 0.7 pJ a transition for each of the two first-stage cells, against 62 fJ in the plan's table. With the 1 × 4 µm unit the same 0.35 pC takes 2.5 ns to fall.
  A hand deck of that cell at tt (23 base and 46 skew units of 2.8 × 1.4 µm on a line at 48 µA a unit, 500 fF on mid, edge and skew switches of 30 µm, the loads of sdt_cell_timing) gave falls to the trip of 327 and 130 ps (a ratio of 2.5 for 3 in legs), a skew of 240 ps, 570 fJ a transition on each side and 14 mV on a 20 pF line. Its reading inverter, sized for matching only, then needs 350 to 390 ps after the trip at a slope of 1.6 mV/ps, so the fixed part of that cell is far above 75 ps as well.
- A larger overdrive lowers the leg area for the same sigma with the square of gm/I and the channel charge with it; at 0.45 V of overdrive in place of 0.22 V about half the energy.
- The first stage's 200 ps from two cells of 100 ps: leg area grows with the square of the fall, so two 150 ps falls need half the area of one 300 ps fall.

The third cut's cell (5 µm of legs at L 1 µm) shares the same way, less: at the 6 µA line its mid reaches the trip in 59 ps on the slow side (sdt_cell_timing at tt), and most of its delay comes after the trip.

The cells of this note were not taken into the converter; the tree keeps the third cut's cells, and its lines stand where the third cut's did (tdc_sizing.md).
