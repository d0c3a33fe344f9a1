# Ramp lines still slow to wake; delay-leg lines no longer switch

The delay-leg lines no longer switch. Each is held by a stack of 32 line units fed with 141 nA from ibias, in power-down as well, so vbn_sdt and vbn_crs do not move at release. Together they cost 0.42 uA. The ctrim units are 1.064% of sdt, because the legs follow the stack current with an exponent of about 0.94. The ctrim switches are 1 um long: at ff and 100 C, 0.13 um switches leaked 2 nA and put the ratio 2% off.

vbn_ramp and vcas still miss 1% in 15 ns (bias_trim: 40 ns at tt, 34 to 42 ns at ss, a failure at the window edge at ff). vbp_r now starts at its working voltage, because four always-on ramp legs keep one fifth of its diode at the working density. The remaining cause is ibias: the 25 switched ramp legs lift it by 10 mV at release (231 to 242 mV at tt), and the 50-unit, 4 um diode recovers over some 15 ns. The ramp current overshoots to 114 uA at 4 ns and follows ibias down.

The fix still to make is to steer the ramp legs instead of switching them, so that their drains do not move, at about 0.4 uA in power-down with units of half the current. It would also help to make the ibias diode and its legs shorter, so that less gate capacitance sits on the node.

The ramp trim is also wrong: codes 0 and 15 give 0.60 and 1.40 of nominal, and the worst step is 16 to 19% off. The likely cause is the 0.165 um sink diode: its narrow-width threshold differs from the 2.65 um sink, and its drain is not at the sink's cascoded drain. A cascoded replica at the sink's width is the next step.
