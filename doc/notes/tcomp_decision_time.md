# Time comparator too slow for small inputs, worst at ss

The plan asks the comparator to decide a 0.15 ps input within 120 ps at tt and 190 ps at ss. The set-reset latch of two cross-coupled NAND2 gates, behind an arm NAND2 and an inverter on each input, decided in 166, 259 and 353 ps for 10, 1 and 0.15 ps at tt (hand runs with 40 ps input edges and 4 fF on each output). Sizing the latch from 0.4/0.8 um to 1/2.5 um moved these by less than 20 ps, because the regeneration time constant stays near 40 ps, about 1.4 fan-out-of-one inverter delays (27 ps at tt on this kit). At ss, 1.08 V and -20 C, the same latch took 291, 659 and 1083 ps: the latch settles near mid-rail, where both devices of each inverter are close to threshold, and the time constant grows to about 220 ps.

Putting the cross-coupled NMOS above the input devices made tt slower (188, 261, 332 ps) and ss worse. Pseudo-NMOS loads of fixed current, which would set the time constant by current rather than by headroom, cut the time per decade of input to about 100 ps at ss, but the weak load made every decision 300 to 600 ps later.

The NAND2 latch stays in. The inter-stage windows and the residue delays are eight gates each, about 220 ps at tt, which covers decisions down to about 2 ps at tt and about 10 ps at ss. Inputs below that take their legs late, which shortens the next step. A comparator whose regeneration does not depend on the supply headroom is still needed for ss.

The comparator now regenerates at a balance point that its loads set near 0.6 vdd (tcomp_midrail_latch.md), and its decisions at ss take about half as long as the NAND2 latch's, but the plan's budget is still not met (tcomp_budget.md).
