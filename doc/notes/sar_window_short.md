# SAR windows and D too short after the cell was made faster

Moving the edge switch above the legs made every SDT cell faster, and the inter-stage windows and D, which were sized on the slower cell, came out shorter than the comparator's decision time for small inputs. The skew legs were then removed while the next middle node was already falling, which is the failing case of R1: the 100 ps step measured 65 ps and the 50 ps step 37 ps in sarsteps at tt, and in the residue selector the select came after the delayed tap, so a 387.5 ps residue came out as 300 ps.

The windows now have four inverters after their bias cell instead of two, D has a plain cell after its 400 ps step, and the comparator's latch was made lighter, which brought its decision time for a 0.15 ps input from 290 ps to about 220 ps at tt. The steps came back to 199.5, 99.7, 50.0 and 25.0 ps.
