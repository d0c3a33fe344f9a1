.include spice/sdt_cell.spice
* residue edge selector: delayed taps, one-hot bin decode, matched edge mux
* pairs: bin 3 (n+400, p), bin 2 (n, p), bin 1 (n, p+400), bin 0 (n, p+800)
* Each pair has its own delay, long enough for the slowest decision that selects it. Only
* bin 2 must wait for a comparator whose inputs come 400 ps after its tap (n against
* n+400 and p), so only its pair carries the long D: a 400 ps step of the coarse cell,
* which tracks the coarse step, then a plain cell and two gates. The other pairs' selects are
* decided about when their own taps arrive, and three plain cells and gates cover them.
.subckt residue_sel tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b rstb vbn e l vdd vss

* local reset
xprs rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnrs rst rstb vss vss sg13_lv_nmos w=1u l=0.13u

* long D, bin 2 pair
xln0 tn0 la0 vss rstb vbn vdd vss sdt_cell nb=0.732 ns=0.5 ll=1.5
xmn0 la0 lb0 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xlp0 tp0 lc0 vss rstb vbn vdd vss sdt_cell nb=0.732 ns=0.5 ll=1.5
xmp0 lc0 ld0 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5

* its two gates clear in parallel with the cells, so the pair is flushed within the reset
xpre0a lb0b lb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre0b lb0b rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnre0a lb0b lb0 re0m vss sg13_lv_nmos w=1u l=0.13u
xnre0b re0m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xpre1a re1m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xpre1b dn0l lb0b re1m vdd sg13_lv_pmos w=4u l=0.13u
xnre1a dn0l lb0b vss vss sg13_lv_nmos w=1u l=0.13u
xnre1b dn0l rst vss vss sg13_lv_nmos w=1u l=0.13u
* its two gates clear in parallel with the cells, so the pair is flushed within the reset
xprf0a ld0b ld0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xprf0b ld0b rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnrf0a ld0b ld0 rf0m vss sg13_lv_nmos w=1u l=0.13u
xnrf0b rf0m rstb vss vss sg13_lv_nmos w=1u l=0.13u
xprf1a rf1m rst vdd vdd sg13_lv_pmos w=4u l=0.13u
xprf1b dp0l ld0b rf1m vdd sg13_lv_pmos w=4u l=0.13u
xnrf1a dp0l ld0b vss vss sg13_lv_nmos w=1u l=0.13u
xnrf1b dp0l rst vss vss sg13_lv_nmos w=1u l=0.13u
* short D, the other pairs
xsn0 tn0 sa0x vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsn0b sa0x sa0y vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsn0c sa0y sa0 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsn4 tn4 sa4x vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsn4b sa4x sa4y vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsn4c sa4y sa4 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp0 tp0 sc0x vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp0b sc0x sc0y vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp0c sc0y sc0 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp4 tp4 sc4x vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp4b sc4x sc4y vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp4c sc4y sc4 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp8 tp8 sc8x vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp8b sc8x sc8y vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xsp8c sc8y sc8 vss rstb vbn vdd vss sdt_cell nb=4 ns=0.5 ll=1.5
xpg5 sa0b sa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xng5 sa0b sa0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpg6 dn0s sa0b vdd vdd sg13_lv_pmos w=2u l=0.13u
xng6 dn0s sa0b vss vss sg13_lv_nmos w=1u l=0.13u
xpg7 sa4b sa4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xng7 sa4b sa4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpg8 dn4s sa4b vdd vdd sg13_lv_pmos w=2u l=0.13u
xng8 dn4s sa4b vss vss sg13_lv_nmos w=1u l=0.13u
xpg9 sc0b sc0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xng9 sc0b sc0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpg10 dp0s sc0b vdd vdd sg13_lv_pmos w=2u l=0.13u
xng10 dp0s sc0b vss vss sg13_lv_nmos w=1u l=0.13u
xpg11 sc4b sc4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xng11 sc4b sc4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpg12 dp4s sc4b vdd vdd sg13_lv_pmos w=2u l=0.13u
xng12 dp4s sc4b vss vss sg13_lv_nmos w=1u l=0.13u
xpg13 sc8b sc8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xng13 sc8b sc8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpg14 dp8s sc8b vdd vdd sg13_lv_pmos w=2u l=0.13u
xng14 dp8s sc8b vss vss sg13_lv_nmos w=1u l=0.13u

* bin decode from both outputs of each comparator, so an undecided one selects nothing
* s3 = c2a, s2 = c2b.c1a, s1 = c1b.c0a, s0 = c0b
xps2a s2b c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xps2b s2b c1a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xns2a s2b c2b s2m vss sg13_lv_nmos w=1u l=0.13u
xns2b s2m c1a vss vss sg13_lv_nmos w=1u l=0.13u
xps2c s2 s2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2c s2 s2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1a s1b c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xps1b s1b c0a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xns1a s1b c1b s1m vss sg13_lv_nmos w=1u l=0.13u
xns1b s1m c0a vss vss sg13_lv_nmos w=1u l=0.13u
xps1c s1 s1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xns1c s1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3a s3b c2a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xns3a s3b c2a vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3b s3 s3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xns3b s3 s3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xps0a s0b c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xns0a s0b c0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xps0b s0 s0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xns0b s0 s0b vss vss sg13_lv_nmos w=0.5u l=0.13u

* e mux: NAND2 per bin into NAND4, the tap on the device next to the output
xpe3a ge3 dn4s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe3b ge3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne3a ge3 dn4s me3 vss sg13_lv_nmos w=1.5u l=0.13u
xne3b me3 s3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe2a ge2 dn0l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe2b ge2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne2a ge2 dn0l me2 vss sg13_lv_nmos w=1.5u l=0.13u
xne2b me2 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe1a ge1 dn0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe1b ge1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne1a ge1 dn0s me1 vss sg13_lv_nmos w=1.5u l=0.13u
xne1b me1 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe0a ge0 dn0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe0b ge0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne0a ge0 dn0s me0 vss sg13_lv_nmos w=1.5u l=0.13u
xne0b me0 s0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpe4a eo ge3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe4b eo ge2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe4c eo ge1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe4d eo ge0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne4a eo ge3 ne1 vss sg13_lv_nmos w=2u l=0.13u
xne4b ne1 ge2 ne2 vss sg13_lv_nmos w=2u l=0.13u
xne4c ne2 ge1 ne3 vss sg13_lv_nmos w=2u l=0.13u
xne4d ne3 ge0 vss vss sg13_lv_nmos w=2u l=0.13u

* l mux, the same gates
xpl3a gl3 dp0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl3b gl3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl3a gl3 dp0s ml3 vss sg13_lv_nmos w=1.5u l=0.13u
xnl3b ml3 s3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpl2a gl2 dp0l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl2b gl2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl2a gl2 dp0l ml2 vss sg13_lv_nmos w=1.5u l=0.13u
xnl2b ml2 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpl1a gl1 dp4s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl1b gl1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl1a gl1 dp4s ml1 vss sg13_lv_nmos w=1.5u l=0.13u
xnl1b ml1 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpl0a gl0 dp8s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl0b gl0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl0a gl0 dp8s ml0 vss sg13_lv_nmos w=1.5u l=0.13u
xnl0b ml0 s0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpl4a lo gl3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl4b lo gl2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl4c lo gl1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpl4d lo gl0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl4a lo gl3 nl1 vss sg13_lv_nmos w=2u l=0.13u
xnl4b nl1 gl2 nl2 vss sg13_lv_nmos w=2u l=0.13u
xnl4c nl2 gl1 nl3 vss sg13_lv_nmos w=2u l=0.13u
xnl4d nl3 gl0 vss vss sg13_lv_nmos w=2u l=0.13u

* dummy loads: an unselected NAND2 each, so every delayed tap drives two NAND2 inputs as dn0s does
xpy0a yy0 dn4s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy0b yy0 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny0a yy0 dn4s my0 vss sg13_lv_nmos w=1.5u l=0.13u
xny0b my0 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy1a yy1 dn0l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy1b yy1 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny1a yy1 dn0l my1 vss sg13_lv_nmos w=1.5u l=0.13u
xny1b my1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy2a yy2 dp0s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy2b yy2 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny2a yy2 dp0s my2 vss sg13_lv_nmos w=1.5u l=0.13u
xny2b my2 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy3a yy3 dp0l vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy3b yy3 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny3a yy3 dp0l my3 vss sg13_lv_nmos w=1.5u l=0.13u
xny3b my3 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy4a yy4 dp4s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy4b yy4 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny4a yy4 dp4s my4 vss sg13_lv_nmos w=1.5u l=0.13u
xny4b my4 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy5a yy5 dp8s vdd vdd sg13_lv_pmos w=1u l=0.13u
xpy5b yy5 vss vdd vdd sg13_lv_pmos w=1u l=0.13u
xny5a yy5 dp8s my5 vss sg13_lv_nmos w=1.5u l=0.13u
xny5b my5 vss vss vss sg13_lv_nmos w=1.5u l=0.13u

* output drivers into the SAR core
xpeo1 eb eo vdd vdd sg13_lv_pmos w=1u l=0.13u
xneo1 eb eo vss vss sg13_lv_nmos w=0.5u l=0.13u
xpeo2 em rst vdd vdd sg13_lv_pmos w=4u l=0.13u          ; e = NOR2 (eb, rst): held low through the reset
xpeo3 e eb em vdd sg13_lv_pmos w=4u l=0.13u
xneo2 e eb vss vss sg13_lv_nmos w=1u l=0.13u
xneo3 e rst vss vss sg13_lv_nmos w=1u l=0.13u
xplo1 lb lo vdd vdd sg13_lv_pmos w=1u l=0.13u
xnlo1 lb lo vss vss sg13_lv_nmos w=0.5u l=0.13u
xplo2 lm rst vdd vdd sg13_lv_pmos w=4u l=0.13u          ; l = NOR2 (lb, rst)
xplo3 l lb lm vdd sg13_lv_pmos w=4u l=0.13u
xnlo2 l lb vss vss sg13_lv_nmos w=1u l=0.13u
xnlo3 l rst vss vss sg13_lv_nmos w=1u l=0.13u
.ends
