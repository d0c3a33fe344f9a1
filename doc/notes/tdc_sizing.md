# Sizing the TDC for matching

The Matching section of the architecture closes the TDC at 2.2 ps a step and 0.54 mW from two formulas, one for the legs (sigma = t_fall · gm/I · A_vt / sqrt(W L)) and one for the reading inverter's trip (sigma_trip / slope), with the middle node's capacitance taken as the reading inverter's gate. We worked the sizes cell by cell on the common unit leg (sg13_lv_nmos 1 × 4 µm at about 6 µA, gm/I 5.2 /V at tt), then built the first-stage SAR cell and the coarse cell to those sizes. Neither works as the tables expect, because the tables leave out the charge that the legs' channels take from the middle node. This note gives the paper sizing, the correction and what the measured cells cost, and it is the reason the matching rows stay open in this cut.

Every figure here is from the schematic, at tt and nominal unless a corner or a sample count is given. The attempts' figures come from hand decks of one cell and from coarsesteps run by hand with the line held at 6 µA a unit, as the notes of each attempt say, not from a signoff run.

## Paper sizing, SAR cells

Slow side falling 1.5 times its step, fast side a third of that, leg sigma 1.115 %/sqrt(N) a unit (delvto, factuo and W), a 0.7 V fall to a 0.5 V trip, 12 fF/µm² of reading-inverter gate plus 8 fF on mid. Energy is C_mid · Vdd² a transition, without crowbar or output gates.

| Stage | t_fall slow / fast (ps) | Base units for matching / for timing | Units, fast side | Leg sigma slow / fast (ps) | Trip sigma allowed (mV) | Reading inverter N / P (µm²) | C_mid (fF) | Energy (fJ) | Shared / fall charge |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 300 / 100 | 23 / 22 | 69 | 0.70 / 0.13 | 1.6 | 2.82 / 1.06 | 55 | 79 | 2.0 |
| 2 | 150 / 50 | 6 / 16 | 48 | 0.42 / 0.08 | 3.3 | 0.71 / 0.27 | 20 | 28 | 4.0 |
| 3 | 75 / 25 | 2 / 17 | 51 | 0.20 / 0.04 | 6.5 | 0.18 / 0.07 | 11 | 16 | 8.0 |
| 4 | 37.5 / 12.5 | 1 / 28 | 84 | 0.08 / 0.02 | 13.1 | 0.05 / 0.03 | 9 | 13 | 16.0 |

From stage 2 on, timing and not matching sets the unit count, since one unit carries only 6 µA. The SAR cells come to 382 fJ a conversion on paper against 330 fJ in the plan, and stage 1's step to about 1.4 ps (legs 0.70 and 0.13, trips 0.70 and 0.23, comparator 0.5, gates 0.4 twice). Two details the plan did not have: the kit draws the 4 nm width error once an instance whatever its m, so legs on one instance carry 0.4% of their fall (1.2 ps on 300 ps) and 0.7 ps needs the legs spread over some 23 instances; and the comparator's 0.5 ps needs about 1.8 µm² an input and cross-pair device at L of 0.2 µm or more.

## Paper sizing, coarse cells

Every tap passes two coarse cells, so the base delays cancel, and each coarse step is the skew of one cell against its sibling: step 1 is p+800 against p+400 on the slow first cell of p, step 2 is n+400 against n, step 3 is p+400 against p. That is eight cells, three slow and five fast, and bin 2's pair comes from the n+400 and p+400 taps with no residue cell.

| Item | Slow cell | Fast cell |
|---|---|---|
| leg units (1 × 4 µm) | 15 (60 µm²) | 23 (92 µm²) |
| leg current at tt | 90 µA | 138 µA |
| MIM on mid | 96 fF | 96 fF |
| reading inverter | N 10/0.3, P 13/0.3 µm, trip 0.50 V | the same |
| input to out, cell bench at tt | 844 ps | 431 ps |
| energy a conversion, cell bench at tt | 482 fJ | 432 fJ |

## Bias chain

The lines come from ibias through stacks of leg units in strong inversion with no weak-inversion mirror (bias.spice, doc/notes/bias_common_error.md): vbn_sdt 0.20% and vbn_crs 0.41% of common error on the 1 × 4 µm unit by the contribution bench's operating points, 1.5 µA more supply current, pd_current 8.59 µA at ff against 10 µA.

## What the tables leave out

Between edges the legs' drains sit at vss, so each leg holds a full channel. When the edge switch closes, the drain rises and the channel moves into saturation, and the drain takes that charge from the middle node within the first 60 ps: 2.5 fC a 1 × 4 µm unit at tt and 2.0 fC at ss, measured with 1 pF on mid (doc/notes/sdt_unit_leg_charge.md), while the same unit conducts 1.8 fC in 300 ps. The unit's own Cgs/gm is about 1.2 ns, four times the longest fall it is meant to set. The last column of the SAR table gives the shared charge over the fall charge: above about 0.2 the legs no longer set the delay. The shared charge mismatches as well, so a millivolt on the line moved a 150 fF cell's delay by 1.1% against the leg current's 0.52%.

No order of switch and legs avoids it. A switch below the legs forms their channels from the line at each edge (1.4 ns falls, 37 mV on a 20 pF line); a precharge of the legs' drains lets the legs conduct between edges (2.1 to 3.6 pJ a conversion a cell). What remains is to hold the middle node's fall charge several times above the shared charge, with capacitance on mid, and that sets the energy:

E ≈ Vdd · q_unit · N / k,  with N the unit count that matching asks and k about 0.2 to 0.3.

Since N grows with (t_fall / sigma)², so does the energy, and neither the overdrive nor the unit's length helps much: a shorter unit raises the current that the same area carries and so the capacitance that the fall needs, a longer one raises the charge each unit shares.

## The cells as built, and the closure

| Attempt | Cell | Result | Energy |
|---|---|---|---|
| 1 | SAR stage 1 on 23 + 46 units of 1 × 4 µm, as the paper table | skew 23 ps for 200 ps: mid reaches the trip in 44 ps on both sides | 126 and 131 fJ a transition |
| 2 | SAR stage 1 on a 2.8 × 1.4 µm unit at 48 µA, 500 fF on mid | skew 240 ps; 350 to 390 ps after the trip at 1.6 mV/ps, so far above the 75 ps of fixed delay | 566 and 569 fJ a transition |
| 3 | coarse cells as the table above, 96 fF MIM on mid | on a held line the steps agree within 0.15, 0.32 and 0.03% at tt, ss and ff, and 20 mismatch samples at tt give 12.0, 10.0 and 13.1 ps; on the bias block the cells lift the 2 pF coarse line by 75 mV in one conversion and the steps part by 17 to 26% | coarse and residue_sel 4.55 pJ a conversion, 0.91 mW at 200 MS/s |

The third attempt shows the price of the correction. Its steps are three times better than the third cut's (42.6, 28.5 and 23.6 ps) at three times the power, and still four times the 3 ps row; its cells' sigma shares at tt are legs 2.2 ps, reading NMOS 2.5 ps, reading PMOS 0.7 ps, edge switch 0.6 ps and the MIM 0.8 ps a cell, and mismatch runs of one cell give 6 to 7 ps, since mid lingers near the trip after the shared charge and the trip's slope is low. Scaled by (t_fall / sigma)², the coarse cells alone would need some 20 to 30 times their energy for 2.2 ps a step, against a converter budget of 1 mW.

The TDC therefore does not close at 0.54 mW and 2.2 ps a step with this cell, on paper or in the runs. The matching rows stay open with their figures. What this cut takes is the bias chain, which the contribution bench showed to be the largest share of the SAR steps' sigma (9.8 of 13.1 ps on the 200 ps step, step_contributions.md), built on the third cut's own leg unit so that its cells keep their tuning. The cells and the comparator stay as they were. The coarse line of attempt 3 was not taken; its notes are coarse_leg_charge.md, coarse_step_sigma.md and coarse_line_kick.md, and holding its line within 2 mV would take about 250 pF.

A cell whose delay the legs set must either keep its legs out of the switched node or let them conduct only during the conversion, and both cost power or a line. The next revision of the plan has to choose among a larger step budget, a different delay cell, a calibration of the steps, or more power.
