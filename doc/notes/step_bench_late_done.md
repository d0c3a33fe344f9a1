# Step bench lost its run when done came late at ss

sarsteps ran every run after the first to one stop time, set from the first run's done (0.5 ns after it, plus room for a residue up to 500 ps). Near a threshold a comparator decides slowly, and at ss done came up to 0.93 ns later than in the first run: 3.69 ns near the 375 ps threshold, where decision 0 is the last, against 2.76 ns in the first run. Such a run ended before done rose, and its measure failed ("measure q_d when(WHEN): out of interval" in conv's trim search), which voids the whole deck, since later lines use the value.

No run of either step bench has a guessed stop now. Each pauses on the event that it waits for (`stop when` on done, the residue edge or the judged comparator) and resumes for the read margin. A run without its event by q_cap, 1.5 ns after the first run's done or residue edge, goes on once to 2 ns more, and then counts as a failed check. A `meas ... when` runs only where the crossing lies before the read point, so no measure can fail. At ss, sarsteps made 34 runs with no failed check, and its latest done was 3.69 ns.
