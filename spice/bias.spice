.subckt bias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd vss

* Every branch stays on in power-down (3.9 uA with ibias at ff), so release moves no
* line and wake-up never waits for the bias; pd_a is not used here. The loads of the lines,
* the vtc sinks and the SDT legs, draw nothing in power-down.

* reference diode, 50 units of 40 nA, on in power-down
xm0 ibias ibias vss vss sg13_lv_nmos w=0.3u l=4u m=50

* Delay-leg lines. Nothing here switches: the lines keep their working value
* in power-down, so wake-up does not wait for them. Cost 0.42 uA.
xn0 vbp_d ibias vss vss sg13_lv_nmos w=0.3u l=4u m=3      $ 120 nA
xp0 vbp_d vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=137    $ 0.88 nA units
xps vbn_sdt vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=94   $ 82 nA
xsd vbn_sdt vss bias_stack
xcs vbn_sdt vss cap_cmim w=36.5u l=36.5u                  $ 2 pF: the legs' drains kick the line at every edge
* coarse: 83 units plus 4, 8 and 16 on low ctrim bits, about 4% of speed a code from
* 1.18 (code 0) to 0.88 (code 7) of sdt: the coarse-to-fine ratio moves by about 15% from tt to
* ss and 6% to ff (doc/notes/ctrim_range.md). The legs follow the stack current with an
* exponent of 0.94.
xpc vbn_crs vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=83
xpt0 dt0 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=4
xpt1 dt1 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=8
xpt2 dt2 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=16
xst0 vbn_crs ctrim0 dt0 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xst1 vbn_crs ctrim1 dt1 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xst2 vbn_crs ctrim2 dt2 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xcd vbn_crs vss bias_stack
xcc2 vbn_crs vss cap_cmim w=36.5u l=36.5u                 $ 2 pF

* ramp legs on ibias: 14 fixed, binary trim 1 to 8 units. They and the PMOS diode stay on in
* power-down (under 1.2 uA), so ibias and vbp_r never move at release.
xrk vbp_r ibias vss vss sg13_lv_nmos w=0.3u l=4u m=4
xrf drf ibias vss vss sg13_lv_nmos w=0.3u l=4u m=10
xr0 dr0 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=1
xr1 dr1 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=2
xr2 dr2 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=4
xr3 dr3 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=8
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

* 32 line units in series carry what one unit carries at the same gate, divided by 32
.subckt bias_stack d s
xa d d a1 s bias_stack8
xb a1 d a2 s bias_stack8
xc a2 d a3 s bias_stack8
xd a3 d s s bias_stack8
.ends bias_stack

.subckt bias_stack8 d g s b
xm1 d g n1 b sg13_lv_nmos w=0.5u l=1u
xm2 n1 g n2 b sg13_lv_nmos w=0.5u l=1u
xm3 n2 g n3 b sg13_lv_nmos w=0.5u l=1u
xm4 n3 g n4 b sg13_lv_nmos w=0.5u l=1u
xm5 n4 g n5 b sg13_lv_nmos w=0.5u l=1u
xm6 n5 g n6 b sg13_lv_nmos w=0.5u l=1u
xm7 n6 g n7 b sg13_lv_nmos w=0.5u l=1u
xm8 n7 g s b sg13_lv_nmos w=0.5u l=1u
.ends bias_stack8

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
