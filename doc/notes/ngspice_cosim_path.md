# The RTL's path in the co-simulation is lowercased

A CI run from a clone under /tmp/ci.ypPO stalled: conv's segments and its DC run at ff and ss, and wake's reference run at ff, sat for over an hour with a few seconds of CPU each. Their logs ended in `/tmp/ci.yppo/x/build/logic/jontra_ctrl.vvp: Unable to open input file`. ngspice lowercases the d_cosim model line, the path in sim_args with it, and the run then waits instead of exiting, so only the bench's time limit would have ended it. Earlier CI runs had lowercase paths.

Fix: converter_deck() links build/logic/jontra_ctrl.vvp into each run's folder, where ngspice runs, and the deck names the link alone. missed_done through signoff sim from a copy under /tmp/CaseTest/Proj opened the RTL and ran.
