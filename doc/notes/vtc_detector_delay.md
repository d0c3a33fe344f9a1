# Slow detector and latch

The first detector was a PMOS-input inverter behind a header, followed by a low-trip inverter, a set buffer, a NOR latch and a three-stage output buffer. Its output rose at only about 3 V/ns on a 0.5 V/ns ramp, and six gates followed it, so p and n fired when the ramp node had fallen to about 0.41 V at tt. At ss it was worse. With a 1.08 V supply the detector PMOS is barely on near 0.55 V, because vdd - |Vtp| is only about 0.58 V there, and the node reached 0.28 V before the edge came. The sink had left saturation by then, and the high side never fired within the conversion.

The detector is now a ratioed stage: a 2 um NMOS on the ramp node with a 1.15/0.5 um PMOS load that is switched on by the dump signal. Its trip is set by Vtn plus a share of vdd - |Vtp|, so the corners pull it in helpful directions. The DC trip is 0.65 V at tt, 0.69 V at ss, where the chain behind it is slowest, and 0.59 V at ff, where the first edge is closest to the ramp start. A low-trip inverter sets the latch directly on q through a 5 um PMOS, and q drives a two-stage buffer skewed for the rising edge, so four gates follow the detector instead of six. At full scale the high side now fires with the ramp node near 0.51 V at tt and 0.53 V at ss, and the sink drain holds its level (0.13 V at ss) from the ramp start until the detector trips.

The chain still takes about 200 ps at tt and 300 ps at ss from the detector output to p. That is why the latest edge misses the 1.3 ns target at tt by about 70 ps at the best trim code.
