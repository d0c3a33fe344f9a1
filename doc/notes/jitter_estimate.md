# SDT cell jitter, estimated from .noise

ngspice's transient is noiseless, so the jitter of a cell is an estimate. benches/sdt_noise.sp holds the input high and the middle node at the first inverter's trip, takes the noise of the pull-down current (input switch, legs, skew switch) from `.noise` at that operating point, and integrates it over the node's fall time T from the input edge to the trip: sigma_t² = (1/I²) ∫ S_i(f) T² sinc²(fT) df, from 50 kHz (a 4096-point record) to 200 GHz. The first inverter's own noise at its trip and the bias line's noise, which moves every cell of a line alike, are left out.

| Cell | tt | ss | ff |
|---|---|---|---|
| SAR stage 1, slow side (2.213 um of legs) | 0.84 ps | 0.77 ps | 0.96 ps |
| the same cell, every leg on (5 um) | 0.29 ps | 0.31 ps | 0.31 ps |
| coarse p+800 tap (0.8 um, coarse line) | 2.73 ps | 2.63 ps | 2.85 ps |

Runs: sdt_noise at each corner, schematic, this cut. Above 50 MHz the spectrum is white and gives 98% of each figure, so the legs' thermal noise sets the jitter, and it goes about as the inverse of the cell's current: the p+800 tap carries 6.2 uA against 17.2 uA for the SAR's slow cell.

The budget of the plan is 0.7 ps a cell. The SAR's slow cells miss it by a fifth, and the narrow coarse taps by about four times. A conversion whose residue comes through the p+800 tap adds that tap's 2.7 ps to about 1.3 ps from the eight SAR cells on its two paths (scaled from the table by each cell's leg current), about 3.0 ps rms, against the 3.5 ps that the plan's noise budget gives sampling and TDC jitter together. Wider coarse legs on more current (ctrim_range.md) would cut it along with the coarse step mismatch.
