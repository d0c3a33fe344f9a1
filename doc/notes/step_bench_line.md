# Step benches need the bias block's own line

To shorten the mismatch runs, sarsteps was moved from the bias block to a bench diode of 1 um at 22 uA, which is what the block's delay-leg branch carries. The steps came out 7% long (214, 108 and 53 ps at tt) and the last threshold fell outside its bisection window, so the diode sits lower than the block's line: the block's mirror ratio and its diode's drain voltage are not those of a bench source. The benches were put back on the bias block, which costs about twice the time a run.
