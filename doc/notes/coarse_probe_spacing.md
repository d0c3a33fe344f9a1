# Third coarse step reads 4 ps longer in the rewritten bench

coarsesteps takes each step as the jump of the residue across its threshold, less the spacing of its two probes, which assumes the residue follows dt one to one. The rewritten bench (bisection over windows 480 ps wide, probes 1.5 ps beyond the final bracket, edges from 0.45 ns) reads the third step at tt as 399.5 ps with the probes 10.5 ps apart and 399.6 ps with them 4.9 ps apart; the first deck (probes 2 ps either side of a 0.6 ps bracket, edges from 0.75 ns) read 395.6 ps. The first two steps agree within 0.2 ps. The probe spacing is therefore not the cause, and the 4 ps is not traced yet; the bench keeps the 7.5 ps bracket, which costs six runs less.

| Step (ps) | 1 | 2 | 3 |
|---|---|---|---|
| first deck | 401.31 | 408.46 | 395.56 |
| probes 10.5 ps apart | 401.45 | 408.49 | 399.50 |
| probes 4.9 ps apart | 401.31 | 408.43 | 399.60 |
