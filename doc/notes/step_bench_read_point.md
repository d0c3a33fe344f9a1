# Step benches read the decisions at the last time point

The first rewrite of sarsteps read the decisions with `meas tran ... find v(s3) at=` the stop time of the run. At the last time point the measure fails, and a failed measure keeps the value from the run before, so every run after the first read the first run's decisions. The bisection walked to one end of its window, where the new edge check caught it.

The benches now read 20 ps before the stop time. Each measured value starts as a sentinel that fails its own check (done at 1 s, a decision at mid-supply), so a measure that fails later shows as a failed check, not as an old value.

The step decks now stop each run a margin after the event that they wait for, and read there (step_bench_cpu.md); every check above still stands.
