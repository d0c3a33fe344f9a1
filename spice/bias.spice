.subckt bias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd vss

* Every branch stays on in power-down, so release moves no line and wake-up never waits
* for the bias; pd_a is not used here. The loads of the lines, the vtc sinks and the SDT
* legs, draw nothing in power-down.

* delay-leg lines; the step benches take them alone
xl ibias ctrim2 ctrim1 ctrim0 vbn_sdt vbn_crs vbp_d vdd vss bias_lines

* ramp reference: 0.4 uA into ten units of 40 nA, the density of the former 2 uA ibias diode
xpr ibr vbp_d vdd vdd sg13_lv_pmos w=6.31u l=40u            $ 0.4 uA
xm0 ibr ibr vss vss sg13_lv_nmos w=0.3u l=4u m=10

* ramp legs on ibr: 14 fixed, binary trim 1 to 8 units. They and the PMOS diode stay on in
* power-down (under 1.2 uA), so ibr and vbp_r never move at release.
xrk vbp_r ibr vss vss sg13_lv_nmos w=0.3u l=4u m=4
xrf drf ibr vss vss sg13_lv_nmos w=0.3u l=4u m=10
xr0 dr0 ibr vss vss sg13_lv_nmos w=0.3u l=4u m=1
xr1 dr1 ibr vss vss sg13_lv_nmos w=0.3u l=4u m=2
xr2 dr2 ibr vss vss sg13_lv_nmos w=0.3u l=4u m=4
xr3 dr3 ibr vss vss sg13_lv_nmos w=0.3u l=4u m=8
xtf vbp_r vdd drf vss sg13_lv_nmos w=1.0u l=0.13u        $ matches the trim switches' drop
xt0 vbp_r trim0 dr0 vss sg13_lv_nmos w=0.3u l=0.13u
xt1 vbp_r trim1 dr1 vss sg13_lv_nmos w=0.3u l=0.13u
xt2 vbp_r trim2 dr2 vss sg13_lv_nmos w=0.4u l=0.13u
xt3 vbp_r trim3 dr3 vss sg13_lv_nmos w=0.8u l=0.13u
xrp vbp_r vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=5
* ramp line: on in power-down too, at a fifth of the reference current into 21 sink units
* in series (one unit at 4.2 times it before), so that release moves neither vbp_r nor the line
xrm vbn_ramp vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u      $ 1:5
xrd1 vbn_ramp vbn_ramp rd1 vss bias_sink7
xrd2 rd1 vbn_ramp rd2 vss bias_sink7
xrd3 rd2 vbn_ramp vss vss bias_sink7
xcr vbn_ramp vss cap_cmim w=36.5u l=36.5u                  $ 2 pF: a quarter of what the charge balance leaves
xrc dc vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u            $ 1:5
xrcs vcas vss dc vdd sg13_lv_pmos w=1u l=0.13u            $ always on: 45 fF at 1 uA would take 40 ns
xcc1 vcas vcas cc1 vss sg13_lv_nmos w=0.15u l=8u           $ five in series at a fifth of the current
xcc2 cc1 vcas cc2 vss sg13_lv_nmos w=0.15u l=8u
xcc3 cc2 vcas cc3 vss sg13_lv_nmos w=0.15u l=8u
xcc4 cc3 vcas cc4 vss sg13_lv_nmos w=0.15u l=8u
xcc5 cc4 vcas vss vss sg13_lv_nmos w=0.15u l=8u
xcv vcas vss cap_cmim w=36.5u l=36.5u                     $ 2 pF
.ends bias

.subckt bias_lines ibias ctrim2 ctrim1 ctrim0 vbn_sdt vbn_crs vbp_d vdd vss
* Delay-leg lines. Each line diode is a stack of the cells' leg unit (1/1 um, the third cut's
* legs), levels in series and parallel units in each level, so a leg carries the diode current
* times levels over units at every corner; the line stands where the third cut's stacks held it
* (0.459 V at tt). ibias itself is the SAR line's current; the coarse line and the ramp
* reference come from it through one NMOS stack on the SAR line and one PMOS diode. Common
* error of a leg's current by the kit's figures (doc/notes/bias_common_error.md): vbn_sdt
* 0.25%, vbn_crs 0.6%. Added supply current 1.5 uA; every node is always on.
xpi vbn_sdt vdd ibias vss sg13_lv_nmos w=2u l=0.13u         $ always on, with xpip: the pin 20 mV above the line at ss
xpip ibias vss vbn_sdt vdd sg13_lv_pmos w=2u l=0.13u
xsd vbn_sdt vss bias_line26x8                               $ 2 uA
xcs vbn_sdt vss cap_cmim w=36.5u l=36.5u                    $ 2 pF: the legs' drains kick the line at every edge
xn1 vbp_d vbn_sdt vss bias_line26x3                         $ 0.75 uA
xp0 vbp_d vbp_d vdd vdd sg13_lv_pmos w=12u l=40u            $ gm/I 7.5, 480 um2: 0.08%; leaves xn1 0.4 V at ss
* coarse: 21 slices of 24 and 1, 2 and 4 more on low ctrim bits, 1.167 (code 0) to 0.875
* (code 7) of the SAR legs' current, 1/24 a code (doc/notes/ctrim_range.md). The slices
* are narrowed for the narrow-width effect of the PMOS at L = 40 um (within 1% at every corner).
xpc vbn_crs vbp_d vdd vdd sg13_lv_pmos w=10.46u l=40u       $ 0.08%
xpt0 dt0 vbp_d vdd vdd sg13_lv_pmos w=0.39u l=40u
xpt1 dt1 vbp_d vdd vdd sg13_lv_pmos w=0.865u l=40u
xpt2 dt2 vbp_d vdd vdd sg13_lv_pmos w=1.88u l=40u
xst0 vbn_crs ctrim0 dt0 vdd sg13_lv_pmos w=0.3u l=1u        $ long, for leakage at ff
xst1 vbn_crs ctrim1 dt1 vdd sg13_lv_pmos w=0.3u l=1u
xst2 vbn_crs ctrim2 dt2 vdd sg13_lv_pmos w=0.3u l=1u
xcd vbn_crs vbn_crs vss bias_line26x3                       $ 0.75 uA at 1.0
xccr vbn_crs vss cap_cmim w=36.5u l=36.5u                   $ 2 pF
.ends bias_lines

* 26 levels of 8 leg units: the SAR line diode
.subckt bias_line26x8 d s
xm1 d d n1 s sg13_lv_nmos w=1u l=1u m=8
xm2 n1 d n2 s sg13_lv_nmos w=1u l=1u m=8
xm3 n2 d n3 s sg13_lv_nmos w=1u l=1u m=8
xm4 n3 d n4 s sg13_lv_nmos w=1u l=1u m=8
xm5 n4 d n5 s sg13_lv_nmos w=1u l=1u m=8
xm6 n5 d n6 s sg13_lv_nmos w=1u l=1u m=8
xm7 n6 d n7 s sg13_lv_nmos w=1u l=1u m=8
xm8 n7 d n8 s sg13_lv_nmos w=1u l=1u m=8
xm9 n8 d n9 s sg13_lv_nmos w=1u l=1u m=8
xm10 n9 d n10 s sg13_lv_nmos w=1u l=1u m=8
xm11 n10 d n11 s sg13_lv_nmos w=1u l=1u m=8
xm12 n11 d n12 s sg13_lv_nmos w=1u l=1u m=8
xm13 n12 d n13 s sg13_lv_nmos w=1u l=1u m=8
xm14 n13 d n14 s sg13_lv_nmos w=1u l=1u m=8
xm15 n14 d n15 s sg13_lv_nmos w=1u l=1u m=8
xm16 n15 d n16 s sg13_lv_nmos w=1u l=1u m=8
xm17 n16 d n17 s sg13_lv_nmos w=1u l=1u m=8
xm18 n17 d n18 s sg13_lv_nmos w=1u l=1u m=8
xm19 n18 d n19 s sg13_lv_nmos w=1u l=1u m=8
xm20 n19 d n20 s sg13_lv_nmos w=1u l=1u m=8
xm21 n20 d n21 s sg13_lv_nmos w=1u l=1u m=8
xm22 n21 d n22 s sg13_lv_nmos w=1u l=1u m=8
xm23 n22 d n23 s sg13_lv_nmos w=1u l=1u m=8
xm24 n23 d n24 s sg13_lv_nmos w=1u l=1u m=8
xm25 n24 d n25 s sg13_lv_nmos w=1u l=1u m=8
xm26 n25 d s s sg13_lv_nmos w=1u l=1u m=8
.ends bias_line26x8

* 26 levels of 3 leg units: the mirror from the SAR line, and the coarse line diode (d = g)
.subckt bias_line26x3 d g s
xm1 d g n1 s sg13_lv_nmos w=1u l=1u m=3
xm2 n1 g n2 s sg13_lv_nmos w=1u l=1u m=3
xm3 n2 g n3 s sg13_lv_nmos w=1u l=1u m=3
xm4 n3 g n4 s sg13_lv_nmos w=1u l=1u m=3
xm5 n4 g n5 s sg13_lv_nmos w=1u l=1u m=3
xm6 n5 g n6 s sg13_lv_nmos w=1u l=1u m=3
xm7 n6 g n7 s sg13_lv_nmos w=1u l=1u m=3
xm8 n7 g n8 s sg13_lv_nmos w=1u l=1u m=3
xm9 n8 g n9 s sg13_lv_nmos w=1u l=1u m=3
xm10 n9 g n10 s sg13_lv_nmos w=1u l=1u m=3
xm11 n10 g n11 s sg13_lv_nmos w=1u l=1u m=3
xm12 n11 g n12 s sg13_lv_nmos w=1u l=1u m=3
xm13 n12 g n13 s sg13_lv_nmos w=1u l=1u m=3
xm14 n13 g n14 s sg13_lv_nmos w=1u l=1u m=3
xm15 n14 g n15 s sg13_lv_nmos w=1u l=1u m=3
xm16 n15 g n16 s sg13_lv_nmos w=1u l=1u m=3
xm17 n16 g n17 s sg13_lv_nmos w=1u l=1u m=3
xm18 n17 g n18 s sg13_lv_nmos w=1u l=1u m=3
xm19 n18 g n19 s sg13_lv_nmos w=1u l=1u m=3
xm20 n19 g n20 s sg13_lv_nmos w=1u l=1u m=3
xm21 n20 g n21 s sg13_lv_nmos w=1u l=1u m=3
xm22 n21 g n22 s sg13_lv_nmos w=1u l=1u m=3
xm23 n22 g n23 s sg13_lv_nmos w=1u l=1u m=3
xm24 n23 g n24 s sg13_lv_nmos w=1u l=1u m=3
xm25 n24 g n25 s sg13_lv_nmos w=1u l=1u m=3
xm26 n25 g s s sg13_lv_nmos w=1u l=1u m=3
.ends bias_line26x3

* seven sink units in series, each 1/16 of a vtc sink
.subckt bias_sink7 d g s b
xm1 d g n1 b sg13_lv_nmos w=0.165u l=0.5u
xm2 n1 g n2 b sg13_lv_nmos w=0.165u l=0.5u
xm3 n2 g n3 b sg13_lv_nmos w=0.165u l=0.5u
xm4 n3 g n4 b sg13_lv_nmos w=0.165u l=0.5u
xm5 n4 g n5 b sg13_lv_nmos w=0.165u l=0.5u
xm6 n5 g n6 b sg13_lv_nmos w=0.165u l=0.5u
xm7 n6 g s b sg13_lv_nmos w=0.165u l=0.5u
.ends bias_sink7
