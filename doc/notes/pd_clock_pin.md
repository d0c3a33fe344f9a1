# Clock pin inverter drew power-down current

With the bias block left on in power-down, pdcur at ff read 13.1 uA against the 10 uA row. The clock stop on the pin was an inverter on clk followed by a NOR2 with pd, so in power-down the inverter still followed the running clock and charged its own output and the NOR2's gates from vdd, about 10 fF at 200 MHz and 1.32 V, or 2.6 uA. The first gate is now a NOR2 of clk and pd, whose output pd holds low, and the second a NOR2 of that and pd, so the gated clock keeps its polarity and two gates of delay, and no node charged from vdd follows the clock in power-down. The bias block's ramp and vcas branches were also cut to a fifth of their current (bias_always_on.md).
