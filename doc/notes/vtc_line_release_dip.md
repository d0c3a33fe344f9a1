# The ramp line dipped when the safe state ended

In continuous conversion the converter's gain fell within a record. conv's sine at ff as one record of 64 conversions from the start (schematic, signoff sim of commit df4c01b, the circuit before the repair, trim 8 and ctrim 6) gave 31.63 dB, where four restarted runs of 16 had given 33.35 dB, and vbn_ramp rose 6.88 mV from the first conversion to the last.

## Cause

A converter deck at tt (schematic, trim 10, ctrim 5, +0.3 V DC, RTL logic, edges 0 to 31, by hand) showed one step at the start and a slow recovery, not kicks that add up.

| Time | vbn_ramp | vcas |
|---|---|---|
| held operating point, to 2 ns | 586.3 mV | 790.8 mV |
| 6.6 ns, edge 1 at 6 ns | 587.0 mV | 791.9 mV |
| 7.0 ns, the safe state just ended | 571.8 mV | 774.6 mV |
| edge 2 | 575.5 mV | 784.7 mV |
| edge 31 | 579.1 mV | 786.0 mV |

In the safe state each sink's source switch is off, and the source floats up until the sink stops conducting: 0.525 V at tt, with the cascode's source at 0.671 V. When clamp_b rises, the sources fall to ground, and the channels of the two sinks and their cascodes form with charge drawn from the lines, about 7 fC from vbn_ramp and 6 fC from vcas. Each line's diode carries a fraction of a microampere into 0.5 pF, so the lines took hundreds of nanoseconds to restore that charge, and the sinks' current rose through the whole record. vbp_d, vbp_r and ibr moved by less than 0.07 mV.

The front end alone (schematic: bias, sampler and vtc, with ideal trk, ramp, rst_e and clamp, released from the safe state at +0.3 V) shows the same: vbn_ramp fell 13.5 mV and recovered by 0.19 mV a period, and p - n fell by 1.84% over 20 conversions. A front-end deck held awake from its operating point kept vbn_ramp within 26 uV over 50 periods.

## Fix

Two NMOS with source and drain on clamp_b (xbr on vbn_ramp, 2.8/0.5 um, and xbc on vcas, 3.75/0.13 um) hold a channel in the safe state and lose it at the same edge, so they hand back the charge that the sinks and cascodes take. They draw no current in either state. xbr has the sinks' length, so its channel charge follows their overdrive. The balance is exact only at tt, so the two lines' caps went from 0.5 to 2 pF, which quarters what is left and slows its recovery by four.

| Front-end deck, vbn_ramp after release | tt | ff | ss |
|---|---|---|---|
| before | -13.5 mV | -13.6 mV | -14.0 mV |
| balance, 0.5 pF | +0.02 mV | +2.4 mV | -2.2 mV |
| balance, 2 pF | 0.0 mV | +0.63 mV | -0.57 mV |

With the balance and 2 pF, p - n stays within 0.01% from the second conversion to the 20th at each corner. The whole converter at ff (schematic, trim 8, ctrim 6, +0.3 V, edges 2 to 13, by hand) gave vbn_ramp 12.1 mV low and p - n falling from 675.0 to 669.3 ps before the repair, and 1.05 mV high with p - n from 625.3 to 625.5 ps after it.

In the CI runs of commits 308b0bc and 2c37b69 (schematic), conv's continuous record moved vbn_ramp by -0.16 mV at tt and -0.22 mV at ff, and gave 34.47 dB at tt (trim 9) and 33.23 dB at ff (trim 6). The trim search now picks a lower trim code at tt and ff, since its spans no longer carry the dip.

The coarse taps still drift over the record. At ff, between the two conversions nearest zero input, 32 periods apart, they grew by 0.4 to 0.5% before the repair and by 0.2 to 0.4% after it, and tap_p400_drift, which compares the first and last conversions of the record, reads 1.12%. The hand run at tt (schematic, before the repair) shows vbn_sdt falling 0.74 mV and vbn_crs 0.35 mV over 30 periods, steadily and without a step at release, so the delay-leg lines have a drift of their own.
