# Odd-order error from the bias lines

With 13 fF on vbn_ramp and vcas the DC transfer of vtc_dc was not straight. The gain was 2098 ps/V for small inputs, 2123 ps/V near 0.15 V and 2074 ps/V near full scale, and vtc_hd3 gave HD3 of -39 dBc at tt. When the first side fires, its current is steered from the ramp node to the dump path and the cascode drain moves by about 0.1 V. The cascode overlap couples that step into vcas, and the sink into vbn_ramp, while the other side is still ramping. The later side then runs at a slightly different current for the rest of its ramp, and the error changes sign with the sign of the input.

With both lines raised to 2 pF the gain was flat within 0.1% from 0.05 V to 0.4 V. Raising only vcas removed about three quarters of the error. Both lines now carry 1 pF of cap_cmim, which keeps the gain flat within 0.1% and gave HD3 of -47 dBc at tt, the rest now coming from the sampler.

The price is wake-up time. The ramp line diode carries 3.4 uA, so 1 pF gives a settling time constant of about 25 ns, and the branch turn-on target of 5 ns is missed (see bias_wake.md).
