# Comparator decision budget not met

The plan gives a 0.15 ps input 120 ps at tt and 190 ps at ss. The pseudo-NMOS comparator takes 188 ps at tt and 304 ps at ss in sar_timing, and 209, 327 and 154 ps at tt, ss and ff in tcomp_timing, whose outputs carry the heavier loads of stages 3 and 4.

At tt, in tcomp_timing, a 0.15 ps decision takes 48 ps from the later edge until x and y reach the balance point (the input edge's own rise sets this), 115 ps of regeneration, 4.1 time constants of 28 ps, and 47 ps from x at 0.5 V to the output at 0.5 V, since the load pulls against x until the output has risen and the output drives about 6 um of gates. The cross pair with its loads alone, sources grounded and no output or reset devices, regenerates with about 14 ps at tt and 18 ps at ss: at 3 um and 0.13 um the kit's gate-drain overlap, about 0.6 fF a um, counts four times on each node of a cross-coupled pair, and it is most of the node's capacitance. With the common-mode fall and the output as they are, 120 ps would leave about 25 ps for regeneration, 6 ps a time constant.

Tried and slower at one corner or both: the inputs below the pair (247 ps at tt), larger and smaller devices in proportion (flat near the present size, more energy above it), stronger loads (worse at ss: 338 ps with 1.6 um loads in an earlier sizing), added capacitance on p and q to drop x at once by charge sharing, the PMOS cross pair kept beside the loads, an arm switch above each input in place of the foot. The windows and the residue delays keep their present lengths: the leg margins of decision 1 are now positive down to 0.15 ps, 53 ps at tt and 84 ps at ss (sar_timing).
