# Held bias lines moved before release in wake

wake checks that no bias line moves by more than 1 mV in the 5 ns before power-down is released, so that the release starts from the lines' power-down equilibrium. At tt the check failed: vcas moved 1.93 mV there, although every node of the bias block started at its power-down operating point.

Cause: the transients start with uic, and the kit's transistor charges start at zero. The bench held only the seven slow nodes (ibias, the two PMOS gates and the four lines) for the first 2 ns; the inner nodes of the stacked diodes were kicked at the first step and, fed with tens of nanoamperes, pulled the lines for tens of nanoseconds after the hold ended. A 16.5 ns run in power-down at tt, lines read at 11 and 16 ns:

| Held for 2 ns | vbn_ramp (mV) | vcas (mV) | vbn_sdt (mV) | vbn_crs (mV) |
|---|---|---|---|---|
| seven slow nodes | -0.01 | -1.95 | -0.27 | -0.32 |
| all 107 nodes of the bias block | 0.15 | 0.27 | 0.00 | 0.00 |

Fix: the converter benches hold every node of the bias block at its operating point for the first 2 ns. This is a bench matter; the circuit is unchanged.
