# Edge latch not cleared by rst_e

With a 120 ps rst_e pulse the latch came back set after the pulse. rst_e pulled q low, but qb had to rise through the two series PMOS of its NOR, and it was still low when rst_e fell, so the NOR driving q set it again. Weakening that stack to speed up the set made it worse.

A 1 um PMOS driven by the inverted rst_e now pulls qb high directly during the reset. The detector output is held low while the ramp is off, so this device never fights the set path.

When the latch was changed to be set on q by a PMOS, the 100 ps rst_e of the benches no longer cleared it at ss. The 1 um pull-down on q brought q only to 0.23 V, qb rose slowly behind the larger output stage on q, and after the pulse the NOR pulled q back up, so p fell only after the next ramp had started. The q pull-down is now 2 um and the direct pull-up on qb is kept, and p falls 185 ps after rst_e at tt and 305 ps at ss.
