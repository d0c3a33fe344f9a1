# v(node)[0] reads 0 in the control language

The step benches took the supply for their decision levels as `v(vdd)[0]`, which evaluates to 0 in ngspice 45, so every decision counted as unsettled. `vecmax(v(vdd))` gives the supply.
