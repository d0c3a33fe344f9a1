# vector(n) counts, it does not clear

sarsteps kept a flag for each threshold's arrival estimate in `let q_hav = vector(7)`, taking it for seven zeros. ngspice's vector(n) holds 0, 1, ..., n-1, so every threshold after the first found a flag already set, started its search from an estimate that was never made (a few seconds, clamped to the window's top cell), and the nominal run took 48 runs in place of 16, with the same thresholds. The flags were then made as `0 * vector(7)`; the estimates have since left sarsteps (step_bench_cpu.md). The benches' other vectors made by vector(n) are written before they are read.
