# The ramp line dips when the safe state ends

Issue 23 reads the rise of vbn_ramp in a continuous record as kicks that the line integrates. A converter deck at tt on the schematic (trim 10, ctrim 5, +0.3 V DC, RTL logic, edges 0 to 31, run by hand outside CI with converter_deck() of commit 9e3bf30) shows that most of it comes from one step at the start.

| Time | vbn_ramp | vcas |
|---|---|---|
| held operating point, to 2 ns | 586.3 mV | 790.8 mV |
| 6.6 ns, edge 1 at 6 ns | 587.0 mV | 791.9 mV |
| 7.0 ns, the safe state just ended | 571.8 mV | 774.6 mV |
| edge 2 | 575.5 mV | 784.7 mV |
| edge 31 | 579.1 mV | 786.0 mV |

pd_a falls at edge 1, clamp_b turns on the sinks' source switches, and the channels of the two sinks and their cascodes form from the lines. The lines then recover through their diodes, which carry a fraction of a microampere into 0.5 pF each, so vbn_ramp is still 7 mV low and rising after 29 periods. Over the same run vbp_d, vbp_r and ibr moved by less than 0.07 mV, and vbn_sdt by 0.6 mV. The front end alone (bias, sampler and vtc with ideal trk, ramp and rst_e, clamp low from its operating point, tt, +0.3 V, 50 periods) kept vbn_ramp within 26 uV and p - n within 0.14%.

conv's four segments each start at the same dip, and the reference run of wake does too, since pd_a is high until edge 1 there as well.

Not mended yet. Candidates: on the line, a device of the sinks' gate area whose channel the safe state turns on and release turns off, so that the charge on the line stays the same; or a stiffer line. The second costs power-down current, and pd_current has 0.9 uA left at ff.
