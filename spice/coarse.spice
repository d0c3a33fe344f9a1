.include spice/sdt_cell.spice
.include spice/tcomp.spice
* coarse delay line and 2-bit flash: taps n, n+400, p, p+400, p+800 ps and three time comparators
* one cell a tap, so the unskewed delays cancel; legs L 1.5u keep the 800 ps leg wide enough
* c2a: n+400 leads p (dt > 400); c1a: n leads p (dt > 0); c0a: n leads p+400 (dt > -400)
.subckt coarse p n rstb arm vbn tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b vdd vss

* taps
xn0  n  tn0  vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xn4  n  tn4  vss rstb vbn vdd vss sdt_cell nb=0.732 ns=0.5 ll=1.5
xp0  p  tp0  vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xp4  p  tp4  vss rstb vbn vdd vss sdt_cell nb=0.732 ns=0.5 ll=1.5
xp8  p  tp8  vss rstb vbn vdd vss sdt_cell nb=0.4025 ns=0.5 ll=1.5

* flash
xc2  tn4 tp0 arm c2a c2b vdd vss tcomp
xc1  tn0 tp0 arm c1a c1b vdd vss tcomp
xc0  tn0 tp4 arm c0a c0b vdd vss tcomp

* dummy comparator inputs, so every tap drives two
xpd1 dd1 tn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnd1 dd1 tn4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd2 dd2 tp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnd2 dd2 tp4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd3 dd3 tp8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnd3 dd3 tp8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd4 dd4 tp8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnd4 dd4 tp8 vss vss sg13_lv_nmos w=0.3u l=0.13u

* dummy cell input on n, which feeds two cells where p feeds three
xpdn ddn n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xndn ddn n vss vss sg13_lv_nmos w=1.5u l=0.13u

* dummy cell inputs, so every tap drives two delay cells as tn0 and tp0 do
xpe1 de1 tn4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xne1 de1 tn4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe2 de2 tp4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xne2 de2 tp4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe3 de3 tp8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xne3 de3 tp8 vss vss sg13_lv_nmos w=1.5u l=0.13u

* wire estimates, tap lines to the comparators and residue_sel
cwn0 tn0 vss 4f
cwn4 tn4 vss 4f
cwp0 tp0 vss 4f
cwp4 tp4 vss 4f
cwp8 tp8 vss 4f
.ends
