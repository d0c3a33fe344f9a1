.subckt bias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd vss

xi1 pd_b pd_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi2 pd_b pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference diode, 50 units of 40 nA, on in power-down
xm0 ibias ibias vss vss sg13_lv_nmos w=0.3u l=4u m=50

* Delay-leg lines. Nothing here switches: the lines keep their working value
* in power-down, so wake-up does not wait for them. Cost 0.42 uA.
xn0 vbp_d ibias vss vss sg13_lv_nmos w=0.3u l=4u m=3      $ 120 nA
xp0 vbp_d vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=137    $ 0.88 nA units
xps vbn_sdt vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=94   $ 82 nA
xsd vbn_sdt vss bias_stack
xcs vbn_sdt vss cap_cmim w=36.5u l=36.5u                  $ 2 pF: the legs' drains kick the line at every edge
* coarse: 90.5 units plus 1, 2 and 4 on low ctrim bits. A unit is 1.064% of
* sdt, because the legs follow the stack current with an exponent of 0.94.
xpc vbn_crs vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=90
xph1 ph vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u
xph2 vbn_crs vbp_d ph vdd sg13_lv_pmos w=0.3u l=2u        $ half a unit
xpt0 dt0 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u
xpt1 dt1 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=2
xpt2 dt2 vbp_d vdd vdd sg13_lv_pmos w=0.3u l=2u m=4
xst0 vbn_crs ctrim0 dt0 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xst1 vbn_crs ctrim1 dt1 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xst2 vbn_crs ctrim2 dt2 vdd sg13_lv_pmos w=0.3u l=1u             $ long, for leakage at ff
xcd vbn_crs vss bias_stack
xcc2 vbn_crs vss cap_cmim w=36.5u l=36.5u                 $ 2 pF

* ramp legs on ibias: 4 always on, 10 switched, binary trim 1 to 8 units
xrk vbp_r ibias vss vss sg13_lv_nmos w=0.3u l=4u m=4      $ keeps vbp_r at its working density
xrf drf ibias vss vss sg13_lv_nmos w=0.3u l=4u m=10
xr0 dr0 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=1
xr1 dr1 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=2
xr2 dr2 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=4
xr3 dr3 ibias vss vss sg13_lv_nmos w=0.3u l=4u m=8
xtf sr pd_b drf vss sg13_lv_nmos w=1.0u l=0.13u
xt0 sr trim0 dr0 vss sg13_lv_nmos w=0.3u l=0.13u
xt1 sr trim1 dr1 vss sg13_lv_nmos w=0.3u l=0.13u
xt2 sr trim2 dr2 vss sg13_lv_nmos w=0.4u l=0.13u
xt3 sr trim3 dr3 vss sg13_lv_nmos w=0.8u l=0.13u
xts vbp_r pd_b sr vss sg13_lv_nmos w=1u l=0.13u
xrpa vbp_r vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u        $ 160 nA keeper part of the diode
xrpb sb vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4       $ the rest, joined on release
xrsb vbp_r pd_a sb vdd sg13_lv_pmos w=0.5u l=0.13u
xrm dm vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=21       $ 1:4.2
xrms vbn_ramp pd_a dm vdd sg13_lv_pmos w=2u l=0.13u
xrd vbn_ramp vbn_ramp vss vss sg13_lv_nmos w=0.165u l=0.5u $ 1/16 of a sink
xrz vbn_ramp pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u
xrc dc vbp_r vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=5        $ 1:1
xrcs vcas pd_a dc vdd sg13_lv_pmos w=1u l=0.13u
xcc vcas vcas vss vss sg13_lv_nmos w=0.15u l=8u
xcz vcas pd_a vss vss sg13_lv_nmos w=0.3u l=0.13u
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
