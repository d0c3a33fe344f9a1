.include spice/cells.spice
* four-stage SAR TDC: e leads l by the residue r in [0, 400) ps; sar3 is the 200 ps decision
* Stage 2 starts without its skew legs, and decision 1 adds them on the side that arrived
* later, before that side's edge leaves its window. Stages 3 and 4 run every way at once from
* the edges before them, and decisions 2 and 3 pick the answer, so they need no window.
.subckt sar_core e l rstb arm1 arm2 arm3 arm4 vbn sar3 sar2 sar1 sar0 done vdd vss
xrst rstb rst vdd vss inv wp=2u wn=1u

* stage 1: e late by a fixed 200 ps
xe1 e e1 vss rstb vbn vdd vss sdt_cell nb=2.213 ns=2.787
xl1 l l1 vdd rstb vbn vdd vss sdt_cell nb=2.213 ns=2.787
xc1 e1 l1 arm1 d1e d1l vdd vss tcomp
xwe1 e1 i1e rstb rst vdd vss window
xwl1 l1 i1l rstb rst vdd vss window

* stage 2: 100 ps
xe2 i1e e2 d1l rstb vbn vdd vss sdt_cell nb=2.997 ns=2.003
xl2 i1l l2 d1e rstb vbn vdd vss sdt_cell nb=2.997 ns=2.003
xc2 e2 l2 arm2 d2e d2l vdd vss tcomp
xbe2 e2 j2e rstb vdd vss fanout
xbl2 l2 j2l rstb vdd vss fanout

* stage 3: 50 ps both ways; pair a has l fast (decision 2 says e led), pair b has e fast
xe3a j2e e3a vss rstb vbn vdd vss sdt_cell nb=3.857 ns=1.143
xl3a j2l l3a vdd rstb vbn vdd vss sdt_cell nb=3.857 ns=1.143
xe3b j2e e3b vdd rstb vbn vdd vss sdt_cell nb=3.857 ns=1.143
xl3b j2l l3b vss rstb vbn vdd vss sdt_cell nb=3.857 ns=1.143
xc3a e3a l3a arm3 d3ae d3al vdd vss tcomp
xc3b e3b l3b arm3 d3be d3bl vdd vss tcomp
xbe3a e3a j3ae rstb vdd vss fanout
xbl3a l3a j3al rstb vdd vss fanout
xbe3b e3b j3be rstb vdd vss fanout
xbl3b l3b j3bl rstb vdd vss fanout

* stage 4: 25 ps both ways behind each stage 3 pair
xe4aa j3ae e4aa vss rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xl4aa j3al l4aa vdd rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xe4ab j3ae e4ab vdd rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xl4ab j3al l4ab vss rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xe4ba j3be e4ba vss rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xl4ba j3bl l4ba vdd rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xe4bb j3be e4bb vdd rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xl4bb j3bl l4bb vss rstb vbn vdd vss sdt_cell nb=4.497 ns=0.503
xc4aa e4aa l4aa arm4 d4aae d4aal vdd vss tcomp
xc4ab e4ab l4ab arm4 d4abe d4abl vdd vss tcomp
xc4ba e4ba l4ba arm4 d4bae d4bal vdd vss tcomp
xc4bb e4bb l4bb arm4 d4bbe d4bbl vdd vss tcomp

* decisions out
* sar1 = d2e.d3ae + d2l.d3be
* sar0 = d2e.(d3ae.d4aae + d3al.d4abe) + d2l.(d3be.d4bae + d3bl.d4bbe)
xo3 d1e sar3 vdd vss buf
xo2 d2e sar2 vdd vss buf
xm1 d1l dm1 vdd vss buf
xm2 d2l dm2 vdd vss buf
xs1a d2e d3ae m1a vdd vss nand2
xs1b d2l d3be m1b vdd vss nand2
xs1 m1a m1b sar1 vdd vss nand2
xs0a d3ae d4aae m0a vdd vss nand2
xs0b d3al d4abe m0b vdd vss nand2
xs0c d3be d4bae m0c vdd vss nand2
xs0d d3bl d4bbe m0d vdd vss nand2
xs0e m0a m0b f0a vdd vss nand2
xs0f m0c m0d f0b vdd vss nand2
xs0g d2e f0a g0a vdd vss nand2
xs0h d2l f0b g0b vdd vss nand2
xs0 g0a g0b sar0 vdd vss nand2

* done: every comparator from stage 2 on decided; the pairs not chosen see 25 ps or more
xu2 d2e d2l u2 vdd vss nor2 wp=2u wn=0.5u
xu3a d3ae d3al u3a vdd vss nor2 wp=2u wn=0.5u
xu3b d3be d3bl u3b vdd vss nor2 wp=2u wn=0.5u
xu4aa d4aae d4aal u4aa vdd vss nor2 wp=2u wn=0.5u
xu4ab d4abe d4abl u4ab vdd vss nor2 wp=2u wn=0.5u
xu4ba d4bae d4bal u4ba vdd vss nor2 wp=2u wn=0.5u
xu4bb d4bbe d4bbl u4bb vdd vss nor2 wp=2u wn=0.5u
xw1 u2 u3a u3b w1 vdd vss nor3
xw2 u4aa u4ab w2 vdd vss nor2 wp=2u wn=0.5u
xw3 u4ba u4bb w3 vdd vss nor2 wp=2u wn=0.5u
xd1 w1 w2 w3 dnb vdd vss nand3
xd2 dnb done vdd vss inv wp=2u wn=1u
.ends
