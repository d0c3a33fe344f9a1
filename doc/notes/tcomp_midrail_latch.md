# A CMOS latch clocked by the edges still regenerates at mid-rail

The first replacement for the NAND2 latch was a StrongARM latch with the edges as its tails: x and y precharged to vdd in reset, the input NMOS under an NMOS cross pair, a PMOS cross pair above. For small inputs the common mode fell from vdd to the latch's balance point in about 40 ps and gained only a factor of about 2 on the way; the rest of the gain came at the balance point, where both devices of each inverter are near threshold. A bare cross-coupled inverter pair of this kit (1/2 um, self-loaded) has a time constant of 26 ps there at tt and about 100 ps at ss (1.08 V, -20 C), so no CMOS latch that settles at mid-rail can meet the ss budget. The quick bench gave 91, 164 and 232 ps for 10, 1 and 0.15 ps at tt.

The PMOS cross pair is replaced by PMOS loads at full gate drive while the latch decides. The balance point then lies near 0.6 vdd, where the NMOS pair is well above threshold at every corner: the core alone regenerates with 14 to 18 ps at tt and 18 to 22 ps at ss. Each load is switched off by its own side's output, so no current flows once the latch has decided.
