# Coarse taps twice as long after release, and the first conversions lost

conv now starts each segment from the bias block's operating point, with the logic released before the first clock edge, so pd_a falls at edge 1 and the first conversion is at edge 2. In the first segment at tt (trim 8, ctrim 3) the conversions at edges 3 to 5 were lost: done came 4.74 ns after edge 3, and its capture clock after the next edge. The coarse taps of that first measured conversion were 800 ps (n+400), 794 ps (p+400) and 1532 ps (p+800), twice what coarsesteps measures on the same bias block; they were 544, 534 and 1047 ps 35 ns later and 476, 465 and 924 ps at the end of the segment, 80 ns after release, still shrinking. The delay-leg line is thus far below its working value after release and under conversion activity, although it starts the transient at its operating point; this is F10 of the design review, now shown by conv's tap figures. The fix belongs to the bias block (the line must hold its value under the legs' kicks and come back within a few periods of release); conv keeps one warm-up conversion and fails while conversions are lost.

Over the whole record (four segments of sixteen), 7 of 64 conversions were lost, done came up to 4.74 ns after its edge, the capture clock up to 5.12 ns (0.12 ns after the next edge), and each segment's n+400 tap fell from 657 to 833 ps at its first conversion to 464 to 476 ps at its last, a change of up to 44%. Analog power was 1.10 mW.
