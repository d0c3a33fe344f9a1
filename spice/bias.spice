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
xcr vbn_ramp vss cap_cmim w=18u l=18u                      $ 0.5 pF against the sinks' kicks
xrc dc vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u            $ 1:5
xrcs vcas vss dc vdd sg13_lv_pmos w=1u l=0.13u            $ always on: 45 fF at 1 uA would take 40 ns
xcc1 vcas vcas cc1 vss sg13_lv_nmos w=0.15u l=8u           $ five in series at a fifth of the current
xcc2 cc1 vcas cc2 vss sg13_lv_nmos w=0.15u l=8u
xcc3 cc2 vcas cc3 vss sg13_lv_nmos w=0.15u l=8u
xcc4 cc3 vcas cc4 vss sg13_lv_nmos w=0.15u l=8u
xcc5 cc4 vcas vss vss sg13_lv_nmos w=0.15u l=8u
xcv vcas vss cap_cmim w=18u l=18u                         $ 0.5 pF
.ends bias

.subckt bias_lines ibias ctrim2 ctrim1 ctrim0 vbn_sdt vbn_crs vbp_d vdd vss
* Delay-leg lines. Each line diode is a stack of the cells' leg unit (1/4 um, about 6 uA at
* 0.60 V at tt), levels in series and parallel units in each level, so a leg carries the
* diode current times levels over units at every corner. ibias itself is the SAR line's
* current; the coarse line and the ramp reference come from it through one NMOS stack on
* the SAR line and one PMOS diode. Common error of a leg's current by the kit's figures
* (delvto, factuo, W and L of each instance), device by device in doc/notes/bias_common_error.md:
* vbn_sdt 0.20%, vbn_crs 0.41%. Added supply current 1.5 uA; every node is always on.
xpi vbn_sdt vdd ibias vss sg13_lv_nmos w=2u l=0.13u         $ always on, with xpip: the pin 20 mV above the line at ss
xpip ibias vss vbn_sdt vdd sg13_lv_pmos w=2u l=0.13u
xsd vbn_sdt vss bias_line12x4                               $ 2 uA; 0.20%
xcs vbn_sdt vss cap_cmim w=36.5u l=36.5u                    $ 2 pF: the legs' drains kick the line at every edge
xn1 vbp_d vbn_sdt vss bias_line16x2                         $ 0.75 uA; 0.24%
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
xcd vbn_crs vbn_crs vss bias_line16x2                       $ 0.75 uA at 1.0; 0.23%
xccr vbn_crs vss cap_cmim w=36.5u l=36.5u                   $ 2 pF
.ends bias_lines

* 12 levels of 4 leg units: the SAR line diode
.subckt bias_line12x4 d s
xm1 d d n1 s sg13_lv_nmos w=1u l=4u m=4
xm2 n1 d n2 s sg13_lv_nmos w=1u l=4u m=4
xm3 n2 d n3 s sg13_lv_nmos w=1u l=4u m=4
xm4 n3 d n4 s sg13_lv_nmos w=1u l=4u m=4
xm5 n4 d n5 s sg13_lv_nmos w=1u l=4u m=4
xm6 n5 d n6 s sg13_lv_nmos w=1u l=4u m=4
xm7 n6 d n7 s sg13_lv_nmos w=1u l=4u m=4
xm8 n7 d n8 s sg13_lv_nmos w=1u l=4u m=4
xm9 n8 d n9 s sg13_lv_nmos w=1u l=4u m=4
xm10 n9 d n10 s sg13_lv_nmos w=1u l=4u m=4
xm11 n10 d n11 s sg13_lv_nmos w=1u l=4u m=4
xm12 n11 d s s sg13_lv_nmos w=1u l=4u m=4
.ends bias_line12x4

* 16 levels of 2 leg units: the mirror from the SAR line, and the coarse line diode (d = g)
.subckt bias_line16x2 d g s
xm1 d g n1 s sg13_lv_nmos w=1u l=4u m=2
xm2 n1 g n2 s sg13_lv_nmos w=1u l=4u m=2
xm3 n2 g n3 s sg13_lv_nmos w=1u l=4u m=2
xm4 n3 g n4 s sg13_lv_nmos w=1u l=4u m=2
xm5 n4 g n5 s sg13_lv_nmos w=1u l=4u m=2
xm6 n5 g n6 s sg13_lv_nmos w=1u l=4u m=2
xm7 n6 g n7 s sg13_lv_nmos w=1u l=4u m=2
xm8 n7 g n8 s sg13_lv_nmos w=1u l=4u m=2
xm9 n8 g n9 s sg13_lv_nmos w=1u l=4u m=2
xm10 n9 g n10 s sg13_lv_nmos w=1u l=4u m=2
xm11 n10 g n11 s sg13_lv_nmos w=1u l=4u m=2
xm12 n11 g n12 s sg13_lv_nmos w=1u l=4u m=2
xm13 n12 g n13 s sg13_lv_nmos w=1u l=4u m=2
xm14 n13 g n14 s sg13_lv_nmos w=1u l=4u m=2
xm15 n14 g n15 s sg13_lv_nmos w=1u l=4u m=2
xm16 n15 g s s sg13_lv_nmos w=1u l=4u m=2
.ends bias_line16x2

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
