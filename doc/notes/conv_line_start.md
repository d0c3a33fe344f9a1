# Delay-leg lines pulled low at the start of the converter benches

With the delay-leg lines fed from stacks of their own units (bias_always_on.md), the first sine record at tt had every conversion inside the period but an SNDR of 23.8 dB: within each bin the codes fell behind the input, up to five codes at the top of a bin, while the trim search had measured a coarse step of exactly 16 SAR LSBs. A run at a DC input with the lines saved showed vbn_sdt at 0.398 V at the first clock edge against 0.4595 V at the operating point that the bench had set with .ic, and rising by a few millivolts a conversion. The transients start with uic, and ngspice starts the kit's transistor charges at zero, so at the first step the legs' gate charge is taken from the line; a line fed with 100 nA then needs microseconds to come back, and the SAR line, 13% low, made the SAR LSB longer than the coarse step's sixteenth.

The benches now hold ibias, the two PMOS reference gates, both delay-leg lines, the ramp line and vcas at their operating points through bench switches for the first 2 ns. With the switches the lines were back within a millivolt by 2 ns in the same DC run. A supply that ramps from zero in 0.5 ns alone did not explain it: a run with the supplies at their full value from the start pulled the line as low.
