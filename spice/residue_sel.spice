.include spice/cells.spice
* residue edge selector: delayed taps and a matched edge mux gated by the flash comparators
* pairs: bin 3 (n+400, p), bin 2 (n, p), bin 1 (n, p+400), bin 0 (n, p+800)
* Every delayed tap ends in the same gate chain, long enough for the slowest flash decision
* to reach its gate. Only bin 2 must also wait for a comparator whose inputs come 400 ps after
* its own taps (n+400 against p), so its pair first passes a 400 ps step of the coarse cell.
.subckt residue_sel tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b rstb vbn e l vdd vss
xrst rstb rst vdd vss inv wp=2u wn=1u

* long delay, bin 2 pair
xhn0 tn0 rstb gn0 vdd vss win_head
xin0 gn0 hn0 vdd vss inv
xcn0 hn0 kn0 vss rstb vbn vdd vss sdt_cell nb=1.40 ns=3.60
xwn0 kn0 dn0l rstb rst vdd vss chain_long
xhp0 tp0 rstb gp0 vdd vss win_head
xip0 gp0 hp0 vdd vss inv
xcp0 hp0 kp0 vss rstb vbn vdd vss sdt_cell nb=1.40 ns=3.60
xwp0 kp0 dp0l rstb rst vdd vss chain_long

* short delays, the other pairs
xsn0 tn0 dn0s rstb rst vdd vss chain
xsn4 tn4 dn4s rstb rst vdd vss chain
xsp0 tp0 dp0s rstb rst vdd vss chain
xsp4 tp4 dp4s rstb rst vdd vss chain
xsp8 tp8 dp8s rstb rst vdd vss chain

* edge mux: the comparator outputs straight into NAND2 and NAND3 gates, the tap on the device
* next to the output; a pair opens only when both of its comparators have decided its way, so an
* undecided one selects nothing. s3 = c2a, s2 = c2b.c1a, s1 = c1b.c0a, s0 = c0b
xge3 dn4s c2a ge3 vdd vss nand2
xge2 dn0l c2b c1a ge2 vdd vss nand3
xge1 dn0s c1b c0a ge1 vdd vss nand3
xge0 dn0s c0b ge0 vdd vss nand2
xeo ge3 ge2 ge1 ge0 eo vdd vss nand4 wp=1.5u
xgl3 dp0s c2a gl3 vdd vss nand2
xgl2 dp0l c2b c1a gl2 vdd vss nand3
xgl1 dp4s c1b c0a gl1 vdd vss nand3
xgl0 dp8s c0b gl0 vdd vss nand2
xlo gl3 gl2 gl1 gl0 lo vdd vss nand4 wp=1.5u

* dummy mux inputs, so that every delayed tap drives one NAND2 and one NAND3 input as dn0s does
xy0 dn4s vss vss yy0 vdd vss nand3
xy1 dn0l vss yy1 vdd vss nand2
xy2 dp0s vss vss yy2 vdd vss nand3
xy3 dp0l vss yy3 vdd vss nand2
xy4 dp4s vss yy4 vdd vss nand2
xy5 dp8s vss vss yy5 vdd vss nand3

* output drivers into the SAR core, held low through the reset
xeb eo eb vdd vss inv wp=2u wn=1u
xeu eb rst e vdd vss nor2 wp=4u wn=1u
xlb lo lb vdd vss inv wp=2u wn=1u
xlu lb rst l vdd vss nor2 wp=4u wn=1u
.ends
