# Comparator offset larger than the step estimate assumed

step_sigma_estimate.md took 1.0 ps for the offset of both comparators of a step. tcomp_timing with 20 mismatch samples at tt, where only the comparator's devices mismatch, gives 2.1 ps for one NAND2 latch (19 samples; the 20th fell beyond the bench's window, which is now plus and minus 10 ps) and 1.16 ps for the pseudo-NMOS comparator.

The pseudo-NMOS comparator's offset comes from its input NMOS and its cross pair. Offsetting one device's gate by 5 mV moves the threshold by 70 fs a mV for the input, 62 for the cross pair and 15 for the load; with the kit's delvto that is 0.54, 0.39 and 0.12 ps a side, 0.95 ps for both sides, and mobility and size mismatch bring it to 1.16 ps. The input's threshold lies at the foot of the 40 ps edge, where the edge rises only about 15 mV a ps. At ss the same run gives 1.93 ps.

The tcomp_offset row allows 0.7 ps and stands in pending. An input NMOS of 2.6/0.2 um brings the offset to about 0.9 ps for 16 ps more at tt and twice the input's gate area; 0.7 ps needs about 1 um² for each input and cross-pair device.
