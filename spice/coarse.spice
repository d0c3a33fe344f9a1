.include spice/cells.spice
* coarse delay line and 2-bit flash: taps n, n+400, p, p+400, p+800 ps and three time comparators
* Every tap is one SDT cell of 5 um of legs, so its unskewed delay cancels; a slower tap
* has fewer of its legs connected.
* c2a: n+400 leads p (dt > 400); c1a: n leads p (dt > 0); c0a: n leads p+400 (dt > -400)
.subckt coarse p n rstb arm vbn tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b vdd vss

* taps
xn0 n tn0 vdd rstb vbn vdd vss sdt_cell nb=2.5 ns=2.5
xn4 n tn4 vss rstb vbn vdd vss sdt_cell nb=1.40 ns=3.60
xp0 p tp0 vdd rstb vbn vdd vss sdt_cell nb=2.5 ns=2.5
xp4 p tp4 vss rstb vbn vdd vss sdt_cell nb=1.40 ns=3.60
xp8 p tp8 vss rstb vbn vdd vss sdt_cell nb=0.80 ns=4.20

* flash
xc2 tn4 tp0 arm c2a c2b vdd vss tcomp
xc1 tn0 tp0 arm c1a c1b vdd vss tcomp
xc0 tn0 tp4 arm c0a c0b vdd vss tcomp

* dummy inputs, so that every tap drives two comparator inputs and two NAND2 as tn0 and tp0 do
xd40 tn4 vss tcomp_in
xd41 tn4 arm dd41 vdd vss nand2
xd42 tp4 vss tcomp_in
xd43 tp4 arm dd43 vdd vss nand2
xd80 tp8 vss tcomp_in
xd81 tp8 vss tcomp_in
xd82 tp8 arm dd82 vdd vss nand2

* dummy cell input on n, which feeds two cells where p feeds three
xpdn ddn n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xndn ddn n vss vss sg13_lv_nmos w=3u l=0.13u

* wire estimates, tap lines to the comparators and residue_sel
cwn0 tn0 vss 4f
cwn4 tn4 vss 4f
cwp0 tp0 vss 4f
cwp4 tp4 vss 4f
cwp8 tp8 vss 4f
.ends
