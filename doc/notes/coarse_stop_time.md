# Coarse step bench stopped before the late residue edge

coarsesteps stops every run a fixed time after the residue edge of its first run, to save the quiet tail. The first run, at dt = -400 ps, fell in bin 1, where l is p+400; just below the threshold l is p+800, 0.35 ns later, and the runs there ended before l rose (the check for a late edge caught it). The stop now depends on the bin of the first run: 0.4 ns after its l in bin 0, 0.8 ns in bin 1, so the latest edge, p+800 just below the threshold, comes at least 0.2 ns before the decisions are read.

coarsesteps now pauses each run on the residue edge and resumes for a read margin, with one longer run when the edge has not come by a limit (step_bench_cpu.md, step_bench_late_done.md).
