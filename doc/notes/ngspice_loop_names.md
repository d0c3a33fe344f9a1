# Control-loop variables named like nodes

The first coarsesteps deck counted its bisection with a vector called n. The deck also has a node called n, and after the first tran the name read the node's waveform, so the loop never ended. A later loop counter made after a tran was lost at the next tran, because ngspice keeps such vectors in the plot of that analysis.

Every control vector in the benches now starts with q_, and the loop counters are made before the first tran.
