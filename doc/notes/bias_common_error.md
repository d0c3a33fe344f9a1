# Common error of the delay-leg lines

The third cut made vbn_sdt and vbn_crs from the ibias diode (50 units of 0.3/4 um at 40 nA) through xn0 (3 units at 120 nA) and a PMOS diode of 0.3/2 um units at 0.9 nA each, into two stacks of 32 leg units of 0.5/1 um. Every device sat in weak inversion, where gm/I is near 25 /V, and xn0 alone (3.6 um2, 2.1 mV of delvto) moved every leg on the lines by about 5%.

Now ibias itself is the SAR line's current: it flows into the SAR line diode, a stack of the leg unit (1/4 um). A stack of 12 levels of 4 units carries 4/12 of a unit's current at the unit's gate voltage; bias_trim at tt reads 5.94 uA in one unit against 2 uA in the stack, and a separate check of a 12-level stack against one unit gave 1.000, 0.996 and 1.003 of the ratio of counts at tt, ss and ff. The coarse line is mirrored through a 16-level NMOS stack on the SAR line, one PMOS diode and the ctrim mirror into a 16-level coarse diode; the ramp reference through the same PMOS diode into ten units of the former ibias diode.

The kit's mismatch for one instance: delvto 3.9 mV (NMOS) or 2.2 mV (PMOS) over sqrt(mWL), factuo 0.5% or 0.33% over sqrt(mWL), W 4 nm and L 2 nm whatever m. A group with m shares one draw, so in a stack the W error averages over the levels only. Leg current error, at gm/I of 5.2 /V for the leg unit at tt and 7.5 /V for the PMOS:

| Device | Size | delvto | factuo | W | L | Total | On |
|---|---|---|---|---|---|---|---|
| xsd, SAR line diode | 12 levels of 4 units, 192 um2, 2 uA | 0.146% | 0.036% | 0.115% | 0.014% | 0.19% | sdt, crs |
| xn1, mirror | 16 levels of 2 units, 128 um2, 0.75 uA | 0.179% | 0.044% | 0.100% | 0.013% | 0.21% | crs |
| xp0, PMOS diode | 12/40 um, 480 um2 | 0.075% | 0.015% | 0.033% | | 0.083% | crs |
| xpc, coarse mirror | 10.46/40 um | 0.077% | 0.015% | 0.038% | | 0.087% | crs |
| xcd, coarse line diode | 16 levels of 2 units, 128 um2, 0.75 uA | 0.179% | 0.044% | 0.100% | 0.013% | 0.21% | crs |
| vbn_sdt | | | | | | 0.19% | |
| vbn_crs | | | | | | 0.37% | |

These are the kit's figures applied by hand. contrib's operating points of the bias block (tt, ctrim 3; each instance moved by one kit sigma of delvto, of factuo with the width folded in and of length, the line's move taken at 5.2 /V) give, as root sums over each stack's instances:

| Device | On vbn_sdt | On vbn_crs |
|---|---|---|
| xsd | 0.204% | 0.206% |
| xn1 | | 0.236% |
| xp0 | | 0.083% |
| xpc | | 0.075% |
| xpt2, the 4-slice ctrim mirror, on at code 3 | | 0.047% |
| xcd | | 0.234% |
| line | 0.204% | 0.41% |

In a stack the level at the diode's drain counts most: xsd's top level moves vbn_sdt by 0.21 mV a sigma of delvto, its bottom level by 0.04 mV. vbn_sdt meets the 0.25% share and vbn_crs does not: 0.37% (0.41% by the operating points below) of a 400 ps coarse step is 1.5 to 1.6 ps. Each further halving of a stack's error needs four times its units, and each coarse-line branch is limited by the power-down current. The W term comes from the leg unit's 1 um width; the legs of the cells, m units on one instance, carry the same 0.4% from W as one unit.

## Runs of the new chain

bias_trim (hand runs of the deck with the corner's models; one unit of 1/4 um read at 0.45 V on each line, 399 more as load, ctrim 3):

| Corner | vbn_sdt (V) | vbn_crs (V) | Unit on sdt (uA) | Unit on crs (uA) | ctrim 7, 3, 0 over sdt | Bias block in power-down with ibias (uA) |
|---|---|---|---|---|---|---|
| tt | 0.596 | 0.602 | 5.94 | 6.13 | 0.867, 1.032, 1.154 | 5.32 (third cut 3.75) |
| ss | 0.625 | 0.631 | 5.95 | 6.15 | 0.870, 1.033, 1.153 | 5.19 (3.60) |
| ff | 0.578 | 0.575 | 5.81 | 5.74 | 0.833, 0.989, 1.105 | 5.40 (3.93) |

No line leaves 1% of its current after release at any corner. The ideal ratios are 0.875, 1.042 and 1.167; without the 399 load units the eight codes fall within 0.04% of them at tt, 1% at ss and 0.3% at ff. The ramp keeps its values: sink current 58.16, 61.75 and 53.68 uA against 58.17, 61.93 and 54.78 uA before, vbn_ramp and vcas within 3 mV at tt and ss and 6 mV at ff. pdcur at ff (signoff sim, schematic) reads 8.59 uA against 7.65 uA before and 10 uA allowed.

The loads' gate current is what moves the ratio at ff. 400 leg units (1600 um2) draw 7 nA at tt and 41 nA at ff and 100 C with their drains at 0.45 V, 17 and 115 nA with their drains at 0 V. On the 0.75 uA coarse diode that is 1% at tt and 5% at ff of the line's current, and ctrim takes it out, since it is the same for every cell on the line; but the legs of the finished TDC hold about 5000 um2 of gate on the two lines, three times the bench's load on each, so at ff a line could lose 5 to 15% of its current, and part of that changes with the legs' drain voltages during a conversion. A larger coarse-line current, or leg gates of less area, would have to follow if the coarse steps at ff need it.

## On the third cut's leg unit

The cells of this cut keep the third cut's legs (L 1 um), which the 1/4 um unit's line at 0.60 V runs far too fast (sar_core_line_6ua.md). The chain is therefore built as above but from the third cut's unit: the SAR line diode is 26 levels of 8 units of 1/1 um at 2 uA, the mirror xn1 and the coarse diode 26 levels of 3 units, so every branch carries what it did and the lines stand where the third cut's 32-unit stacks held them. Operating points of the bias block alone, ctrim 3:

| Corner | vbn_sdt (V) | vbn_crs (V) | Third cut (V) |
|---|---|---|---|
| tt | 0.4587 | 0.4639 | 0.4595, 0.4651 |
| ss | 0.5195 | 0.5233 | 0.5210, 0.5258 |
| ff | 0.3942 | 0.4009 | 0.4009, 0.4083 |

The ff lines stand 7 mV lower, about 6% less leg current, which the trim search absorbs. make contrib puts the chain's share of the 200 ps step at 0.54 ps, 0.26% (step_contributions.md); by the kit's figures the coarse line carries about 0.6%, since its two 78 um2 stacks sit at the third cut's density in near-weak inversion.

bias_trim with the cells' 1/1 um leg as reader and load (hand runs of the deck at tt and ss, ctrim 3, schematic): no line moves at release; a unit carries 7.00 and 7.31 uA on vbn_sdt and vbn_crs at tt (7.04 and 7.31 at ss); ctrim 0, 3 and 7 give 1.165, 1.045 and 0.883 of the SAR line at tt against 1.167, 1.042 and 0.875 (1.153, 1.038 and 0.880 at ss); the sink current is 58.77 uA at tt and 62.12 uA at ss; the bias block draws 5.35 uA in power-down at tt with ibias. Not run at ff.
