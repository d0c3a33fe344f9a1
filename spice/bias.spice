.subckt bias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd vss

* control inversions
xi1 pd_b pd_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi2 pd_b pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3 ct0_b ctrim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi4 ct0_b ctrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5 ct1_b ctrim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi6 ct1_b ctrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi7 ct2_b ctrim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi8 ct2_b ctrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference diode, 50 units of 40 nA
* It stays biased in power-down, so every NMOS leg below starts at its final
* current when its switch closes.
xm0 ibias ibias vss vss sg13_lv_nmos w=0.3u l=1u m=50
xc0 ibias vss cap_cmim w=6u l=6u

* ramp legs: 14 fixed units of 4 plus binary trim, 160 nA a code
* Each leg has a switch scaled to its current, so every unit sees the same drain.
xrf drf ibias vss vss sg13_lv_nmos w=0.3u l=1u m=56
xr0 dr0 ibias vss vss sg13_lv_nmos w=0.3u l=1u m=4
xr1 dr1 ibias vss vss sg13_lv_nmos w=0.3u l=1u m=8
xr2 dr2 ibias vss vss sg13_lv_nmos w=0.3u l=1u m=16
xr3 dr3 ibias vss vss sg13_lv_nmos w=0.3u l=1u m=32
xtf sr vdd drf vss sg13_lv_nmos w=4.2u l=0.13u ng=2
xt0 sr trim0 dr0 vss sg13_lv_nmos w=0.3u l=0.13u
xt1 sr trim1 dr1 vss sg13_lv_nmos w=0.6u l=0.13u
xt2 sr trim2 dr2 vss sg13_lv_nmos w=1.2u l=0.13u
xt3 sr trim3 dr3 vss sg13_lv_nmos w=2.4u l=0.13u

* ramp mirror, sink gate and cascode gate
xrs vbp_r pd_b sr vss sg13_lv_nmos w=2u l=0.13u
xrk vbp_r pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u        $ holds the PMOS gates low in power-down
xrh hr pd_a vdd vdd sg13_lv_pmos w=4u l=0.13u             $ head switch; on release the low gate gives a fast start
xrp vbp_r vbp_r hr vdd sg13_lv_pmos w=2u l=0.5u
xrm drd vbp_r hr vdd sg13_lv_pmos w=2u l=0.5u             $ 1:1
xrc dcd vbp_r hr vdd sg13_lv_pmos w=0.5u l=0.5u           $ 1:4 for the cascode gate
xrd drd drd vss vss sg13_lv_nmos w=0.165u l=0.5u           $ sink density, 1/16 of a sink
* In power-down every line is cut from its diode and held on its capacitor, and nothing
* it feeds draws current then, so release does not wait for 2 pF to charge through a
* few microamps; the diodes meet the lines again at their own voltage.
xrw drd pd_b vbn_ramp vss sg13_lv_nmos w=1u l=0.13u
xcd dcd dcd vss vss sg13_lv_nmos w=0.15u l=8u              $ about 0.8 V, sink drain 0.13 V at ss, 0.22 V at tt, 0.37 V at ff
xcwn dcd pd_b vcas vss sg13_lv_nmos w=1u l=0.13u
xcwp dcd pd_a vcas vdd sg13_lv_pmos w=1u l=0.13u          $ 0.8 V needs both halves of the gate
xcr vbn_ramp vss cap_cmim w=26u l=26u                     $ 1 pF, holds the line while one side steers
xcc vcas vss cap_cmim w=26u l=26u                         $ 1 pF, the cascode drains kick this line most

* delay-leg line, about 22 uA into a 1 um diode at L 0.5
* The reference leg carries about 2.5 uA at tt, because its drain sits 0.4 V
* above the ibias diode in weak inversion, and the mirror is 1:9. That puts the line
* where the TDC's legs were sized (0.56 V at tt). A 1 um diode carries less current per
* um than a wide one at the same gate voltage, so it sits there at 22 uA, not 30 uA.
xsf ss ibias vss vss sg13_lv_nmos w=0.3u l=1u m=50
xss vbp_s pd_b ss vss sg13_lv_nmos w=1u l=0.13u
xsk vbp_s pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u
xsh hs pd_a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsp vbp_s vbp_s hs vdd sg13_lv_pmos w=1u l=0.5u
xsm dsd vbp_s hs vdd sg13_lv_pmos w=1u l=0.5u m=9
xsd dsd dsd vss vss sg13_lv_nmos w=1u l=0.5u               $ density of the delay legs
xsw dsd pd_b vbn_sdt vss sg13_lv_nmos w=1u l=0.13u
xcs vbn_sdt vss cap_cmim w=36.5u l=36.5u                  $ 2 pF against the leg kicks

* coarse legs: 0.965 fixed plus 1, 2 and 4 percent on inverted ctrim
* A stack of n units carries about 1/n of a unit.
xkf sc ibias vss vss sg13_lv_nmos w=0.3u l=1u m=48
xkq1 sc ibias q1 vss sg13_lv_nmos w=0.3u l=1u
xkq2 q1 ibias q2 vss sg13_lv_nmos w=0.3u l=1u
xkq3 q2 ibias q3 vss sg13_lv_nmos w=0.3u l=1u
xkq4 q3 ibias vss vss sg13_lv_nmos w=0.3u l=1u
xkh1 dk0 ibias h1 vss sg13_lv_nmos w=0.3u l=1u
xkh2 h1 ibias vss vss sg13_lv_nmos w=0.3u l=1u
xk1 dk1 ibias vss vss sg13_lv_nmos w=0.3u l=1u
xk2 dk2 ibias vss vss sg13_lv_nmos w=0.3u l=1u m=2
xu0 sc ct0_b dk0 vss sg13_lv_nmos w=0.3u l=0.13u
xu1 sc ct1_b dk1 vss sg13_lv_nmos w=0.3u l=0.13u
xu2 sc ct2_b dk2 vss sg13_lv_nmos w=0.3u l=0.13u
xks vbp_c pd_b sc vss sg13_lv_nmos w=1u l=0.13u
xkk vbp_c pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u
xkh hc pd_a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xkp vbp_c vbp_c hc vdd sg13_lv_pmos w=1u l=0.5u
xkm dkd vbp_c hc vdd sg13_lv_pmos w=1u l=0.5u m=9
xkd dkd dkd vss vss sg13_lv_nmos w=1u l=0.5u
xkw dkd pd_b vbn_crs vss sg13_lv_nmos w=1u l=0.13u
xck2 vbn_crs vss cap_cmim w=36.5u l=36.5u
.ends bias
