# Bias lines that never move at release

conv_start_taps.md and bias_sleep_lines.md show the two halves of F10 and F3: lines held on capacitors through power-down droop to the ground after a long sleep, and a cold start of them takes 40 to 60 ns, while the taps of the first conversions come out twice their working length. A first rewrite kept the diodes tied to their lines and pulled every line to the ground in power-down; the delay-leg lines then came back in 8 to 10 ns only after the ibias node, kicked by the reference legs' drains as they jumped at release, had recovered, which took about 40 ns. A second rewrite fed each delay-leg line from a stack of 32 leg units at 1/32 of a leg's current, on in power-down too, so those lines never move; the ramp line and vcas still switched, and the ramp reference's switched drains kicked vbp_r by 50 mV at release (27 ns to settle at tt).

Now nothing in the bias block switches. The ramp reference legs and their PMOS diode stay on, the ramp line is a stack of 21 sink units at a fifth of the reference current, vcas is a stack of five of its diodes at a fifth too, and each line has a 0.5 or 2 pF capacitor against the kicks of its loads. The loads themselves (the vtc sinks behind their series switches, the SDT legs behind their edge switches) draw nothing in power-down. benches/bias_trim.sp, started from the operating point with pd_a high, shows no line leaving 1% of its final current after release at tt, ss or ff, for 3.6 to 3.9 uA of bias current with ibias in power-down (ss to ff). Without the capacitors the SAR steps came out 20% to 34% short, since the legs' drains lifted the weakly held line during the conversion.
