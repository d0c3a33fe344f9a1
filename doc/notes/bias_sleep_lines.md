# Held bias lines droop to the ground after a long sleep

wake now starts from the power-down operating point of the bias block, where every line floats on its capacitor behind an open switch. At tt (trim 7, ctrim 2) that operating point holds the lines at 24 to 38 mV, against 0.56 to 0.81 V powered up:

| Line | Powered up (V) | Power-down operating point (V) |
|---|---|---|
| vbn_ramp | 0.564 | 0.034 |
| vcas | 0.809 | 0.024 |
| vbn_sdt | 0.564 | 0.038 |
| vbn_crs | 0.565 | 0.038 |

In power-down the head switches are off, so each diode node sits at the ground, and the line leaks to it through the subthreshold current of its own open switch. Holding the lines on their capacitors therefore only helps a short sleep; after a long one the release is a cold start of 1 and 2 pF lines, which bias_wake.md measured at 55 to 59 ns. The old wake bench, which started from the powered-up operating point after 20 ns of power-down, could not see it. The fix belongs to the bias block: a keeper that holds each line near its working value in power-down (a diode fed by a fraction of the ibias current, which keeps flowing), or lines small enough to charge within the budget's 5 ns.
