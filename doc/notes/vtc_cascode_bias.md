# VTC sinks in triode

The first vtc_dc run gave a ramp of 0.2 V/ns instead of 0.5 V/ns. The cascode gate came from a diode of W/L 0.15 that carried 0.86 uA and sat at 0.45 V, below the sink gate at 0.56 V, so the cascode held the sink drain near 60 mV and the sink was in triode.

The cascode gate diode is now 0.15 um by 8 um. It sits at about 0.8 V and holds the sink drain near 0.2 V at every corner, and the cascode was widened to 6 um so that its own Vdsat stays near 0.1 V.
