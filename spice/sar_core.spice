.include spice/sdt_cell.spice
.include spice/tcomp.spice
* four-stage SAR TDC of SDT cells
* e leads l by the residue r in [0, 400) ps; sar3 is the 200 ps decision
* cells run from vbn at 30 uA/um; all eight stage cells carry 2.5 um of legs when
* unskewed, so both sides of a stage load alike and steps are pure current ratios
.subckt sar_core e l rstb arm1 arm2 arm3 arm4 vbn sar3 sar2 sar1 sar0 done vdd vss

* local reset, for the window gates that must clear in parallel with the cells
xprs rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnrs rst rstb vss vss sg13_lv_nmos w=1u l=0.13u

* stage 1: e late by a fixed 200 ps
xe1   e   e1  vss  rstb vbn vdd vss sdt_cell nb=0.731 ns=1.769   ; skew leg held out
xl1   l   l1  vdd  rstb vbn vdd vss sdt_cell nb=0.731 ns=1.769   ; skew leg held in
xc1   e1  l1  arm1 d1e d1l vdd vss tcomp

* window 1: bias part and gate part, so decision 1 and its leg drive settle before the
* earlier edge reaches the next skewed node; the gates clear with the reset
xwe1  e1  w1e vss  rstb vbn vdd vss sdt_cell nb=2.5 ns=0.5
xpq1e1a g1e w1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq1e1b g1e rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq1e1a g1e w1e q1e1m vss sg13_lv_nmos w=1u l=0.13u
xnq1e1b q1e1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq1e2a q1e2m rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xpq1e2b h1e g1e q1e2m vdd sg13_lv_pmos w=2u l=0.13u
xnq1e2a h1e g1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq1e2b h1e rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq1e3a j1e h1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq1e3b j1e rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq1e3a j1e h1e q1e3m vss sg13_lv_nmos w=1u l=0.13u
xnq1e3b q1e3m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq1e4a q1e4m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xpq1e4b i1e j1e q1e4m vdd sg13_lv_pmos w=4u l=0.13u
xnq1e4a i1e j1e vss vss sg13_lv_nmos w=1u l=0.13u
xnq1e4b i1e rst vss vss sg13_lv_nmos w=1u l=0.13u
xwl1  l1  w1l vss  rstb vbn vdd vss sdt_cell nb=2.5 ns=0.5
xpq1l1a g1l w1l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq1l1b g1l rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq1l1a g1l w1l q1l1m vss sg13_lv_nmos w=1u l=0.13u
xnq1l1b q1l1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq1l2a q1l2m rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xpq1l2b h1l g1l q1l2m vdd sg13_lv_pmos w=2u l=0.13u
xnq1l2a h1l g1l vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq1l2b h1l rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq1l3a j1l h1l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq1l3b j1l rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq1l3a j1l h1l q1l3m vss sg13_lv_nmos w=1u l=0.13u
xnq1l3b q1l3m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq1l4a q1l4m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xpq1l4b i1l j1l q1l4m vdd sg13_lv_pmos w=4u l=0.13u
xnq1l4a i1l j1l vss vss sg13_lv_nmos w=1u l=0.13u
xnq1l4b i1l rst vss vss sg13_lv_nmos w=1u l=0.13u
* leg drive: e leads, so the e side of stage 2 loses its skew leg
xps1e s2e d1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xns1e s2e d1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1l s2l d1l vdd vdd sg13_lv_pmos w=1u l=0.13u
xns1l s2l d1l vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 2: 100 ps
xe2   i1e e2  s2e  rstb vbn vdd vss sdt_cell nb=1.106 ns=1.394
xl2   i1l l2  s2l  rstb vbn vdd vss sdt_cell nb=1.106 ns=1.394
xc2   e2  l2  arm2 d2e d2l vdd vss tcomp

* window 2
xwe2  e2  w2e vss  rstb vbn vdd vss sdt_cell nb=2.5 ns=0.5
xpq2e1a g2e w2e vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq2e1b g2e rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq2e1a g2e w2e q2e1m vss sg13_lv_nmos w=1u l=0.13u
xnq2e1b q2e1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq2e2a q2e2m rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xpq2e2b h2e g2e q2e2m vdd sg13_lv_pmos w=2u l=0.13u
xnq2e2a h2e g2e vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq2e2b h2e rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq2e3a j2e h2e vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq2e3b j2e rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq2e3a j2e h2e q2e3m vss sg13_lv_nmos w=1u l=0.13u
xnq2e3b q2e3m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq2e4a q2e4m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xpq2e4b i2e j2e q2e4m vdd sg13_lv_pmos w=4u l=0.13u
xnq2e4a i2e j2e vss vss sg13_lv_nmos w=1u l=0.13u
xnq2e4b i2e rst vss vss sg13_lv_nmos w=1u l=0.13u
xwl2  l2  w2l vss  rstb vbn vdd vss sdt_cell nb=2.5 ns=0.5
xpq2l1a g2l w2l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq2l1b g2l rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq2l1a g2l w2l q2l1m vss sg13_lv_nmos w=1u l=0.13u
xnq2l1b q2l1m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq2l2a q2l2m rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xpq2l2b h2l g2l q2l2m vdd sg13_lv_pmos w=2u l=0.13u
xnq2l2a h2l g2l vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq2l2b h2l rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq2l3a j2l h2l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq2l3b j2l rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq2l3a j2l h2l q2l3m vss sg13_lv_nmos w=1u l=0.13u
xnq2l3b q2l3m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpq2l4a q2l4m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xpq2l4b i2l j2l q2l4m vdd sg13_lv_pmos w=4u l=0.13u
xnq2l4a i2l j2l vss vss sg13_lv_nmos w=1u l=0.13u
xnq2l4b i2l rst vss vss sg13_lv_nmos w=1u l=0.13u
xps2e s3e d2e vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2e s3e d2e vss vss sg13_lv_nmos w=0.5u l=0.13u
xps2l s3l d2l vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2l s3l d2l vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 3: 50 ps
xe3   i2e e3  s3e  rstb vbn vdd vss sdt_cell nb=1.542 ns=0.958
xl3   i2l l3  s3l  rstb vbn vdd vss sdt_cell nb=1.542 ns=0.958
xc3   e3  l3  arm3 d3e d3l vdd vss tcomp

* stage 4: 25 ps, both ways at once from the stage 3 edges; pair a has e late (decision 3
* says e led), pair b has l late, and decision 3 picks the answer, so stage 4 needs no window
xe4a  e3  e4a vss  rstb vbn vdd vss sdt_cell nb=1.938 ns=0.562
xl4a  l3  l4a vdd  rstb vbn vdd vss sdt_cell nb=1.938 ns=0.562
xe4b  e3  e4b vdd  rstb vbn vdd vss sdt_cell nb=1.938 ns=0.562
xl4b  l3  l4b vss  rstb vbn vdd vss sdt_cell nb=1.938 ns=0.562
xc4a  e4a l4a arm4 d4ae d4al vdd vss tcomp
xc4b  e4b l4b arm4 d4be d4bl vdd vss tcomp

* decisions out, one buffer each so the latches see equal loads
xpo3a o3 d1e vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno3a o3 d1e vss vss sg13_lv_nmos w=0.3u l=0.13u
xpo3b sar3 o3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno3b sar3 o3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo2a o2 d2e vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno2a o2 d2e vss vss sg13_lv_nmos w=0.3u l=0.13u
xpo2b sar2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno2b sar2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo1a o1 d3e vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xno1a o1 d3e vss vss sg13_lv_nmos w=0.3u l=0.13u
xpo1b sar1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno1b sar1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* sar0 = d3e.d4ae + d3l.d4be, an AOI22 and an inverter
xpo0a o0 d3e pa0 vdd sg13_lv_pmos w=1u l=0.13u
xpo0b o0 d4ae pa0 vdd sg13_lv_pmos w=1u l=0.13u
xpo0c pa0 d3l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpo0d pa0 d4be vdd vdd sg13_lv_pmos w=1u l=0.13u
xno0a o0 d3e na0 vss sg13_lv_nmos w=0.5u l=0.13u
xno0b na0 d4ae vss vss sg13_lv_nmos w=0.5u l=0.13u
xno0c o0 d3l nb0 vss sg13_lv_nmos w=0.5u l=0.13u
xno0d nb0 d4be vss vss sg13_lv_nmos w=0.5u l=0.13u
xpo0e sar0 o0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xno0e sar0 o0 vss vss sg13_lv_nmos w=0.5u l=0.13u
* dummy loads on the l-side decisions, matching the e side
xpd1 dm1 d1l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd1 dm1 d1l vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd2 dm2 d2l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd2 dm2 d2l vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd3 dm3 d3l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd3 dm3 d3l vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd4 dm4 d4al vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd4 dm4 d4al vss vss sg13_lv_nmos w=0.5u l=0.13u
xpd5 dm5 d4bl vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd5 dm5 d4bl vss vss sg13_lv_nmos w=0.5u l=0.13u

* done: comparator 3 and both stage 4 comparators decided
xpn1  dp1 d3e vdd vdd sg13_lv_pmos w=1u l=0.13u           ; x3 = NOR2 (d3e, d3l)
xpn2  x3  d3l dp1 vdd sg13_lv_pmos w=1u l=0.13u
xnn1  x3  d3e vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn2  x3  d3l vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn3  dp2 d4ae vdd vdd sg13_lv_pmos w=1u l=0.13u          ; xa = NOR2 (d4ae, d4al)
xpn4  xa  d4al dp2 vdd sg13_lv_pmos w=1u l=0.13u
xnn3  xa  d4ae vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn4  xa  d4al vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn5  dp3 d4be vdd vdd sg13_lv_pmos w=1u l=0.13u          ; xb = NOR2 (d4be, d4bl)
xpn6  xb  d4bl dp3 vdd sg13_lv_pmos w=1u l=0.13u
xnn5  xb  d4be vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn6  xb  d4bl vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn7  dq1 x3  vdd vdd sg13_lv_pmos w=1.5u l=0.13u         ; done = NOR3 (x3, xa, xb)
xpn8  dq2 xa  dq1 vdd sg13_lv_pmos w=1.5u l=0.13u
xpn9  done xb dq2 vdd sg13_lv_pmos w=1.5u l=0.13u
xnn7  done x3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn8  done xa vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn9  done xb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
