# Time step of the converter benches

benches/step_check.py ran the first conv segment at tt (trim 7, ctrim 2) at a 10 ps and a 2 ps maximum step, shortened to its first warm-up and three measured conversions (33.5 ns), because the whole segment at 2 ps did not fit in the session. Two of those conversions were lost at both steps (conv_start_taps.md), so three conversions, with the one at edge 1, were compared.

| Difference, 10 ps against 2 ps | Largest (ps) |
|---|---|
| tp - tn, the input time | 0.13 |
| p edge | 4.24 at edge 1, 0.70 after |
| n edge | 4.24 at edge 1, 0.59 after |
| done | 6.93 |

The input time agrees within the 0.2 ps limit, so conv keeps 10 ps. The edges themselves move together by up to 0.7 ps, and done by up to 7 ps, which the timing figures (done_latest_ns, capture_margin_ns) carry as error; it is small beside their margins of tenths of a nanosecond. The check should be repeated on a whole segment once the start-up no longer loses conversions. The 10 ps run cost 5.7 CPU-minutes and the 2 ps run 10.7, so the step sets only half the cost; the edges set the rest.
