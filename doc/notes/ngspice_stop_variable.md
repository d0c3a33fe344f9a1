# A stop condition held in one variable

The step benches pause each run on a condition that depends on the threshold, and first kept it whole in a variable: `set q_c = "v(xs.u2) lt 0.6"`, then `stop when $q_c`. The variable expands to one word, and ngspice answered "Syntax error parsing breakpoint specification" and set no stop. The benches now keep only the node and the operator in variables, `stop when v($q_n1) $q_o 0.6`.

After a pause on done, ngspice prints "doAnalyses: Too many iterations without convergence" where a pause on other nodes prints "pause requested". The run resumes, and its thresholds and done times are those of runs without a pause, so the message is harmless.
