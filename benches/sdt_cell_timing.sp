SDT cell alone: delay with and without its skew legs, fall to the trip, slope, fixed gate delay, energy
* the SAR core's first stage, its slow and fast side on one driver; each
* output drives a comparator input, a stage-2 cell and a window head, as in sar_core
* line: the converter's own delay-leg lines, ctrim at mid code; none of the bench's devices mismatch
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}
vib vddib 0 {vdd}
iib vddib ibias 2u
vc2 ctrim2 0 0
vc1 ctrim1 0 {vdd}
vc0 ctrim0 0 {vdd}
xbias ibias ctrim2 ctrim1 ctrim0 vbn vbc vbp vdd 0 bias_lines
vin ia 0 pulse(0 {vdd} 300p 50p 50p 2.2n 6n)
xpd1 ib ia vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0
xnd1 ib ia 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
xpd2 in ib vdd vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0
xnd2 in ib 0 0 sg13_lv_nmos w=2u l=0.13u mm_ok=0
vrst rstb 0 {vdd}
xs in os 0 rstb vbn vdds 0 sdt_cell nb=2.213 ns=2.787
xf in of vdd rstb vbn vddf 0 sdt_cell nb=2.213 ns=2.787
* loads: the comparator, a stage-2 cell and a window head on each output
xc of os vdd da db vdd 0 tcomp
xns os ns 0 rstb vbn vdd 0 sdt_cell nb=2.997 ns=2.003
xnf of nf 0 rstb vbn vdd 0 sdt_cell nb=2.997 ns=2.003
* window heads (NAND2, other input high)
xpws ws os vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnws ws os ms 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnws2 ms vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xpwf wf of vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnwf wf of mf 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnwf2 mf vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
* the reading inverter's trip (xo1 of the cell): one more, its input on its output
xptr vt vt vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0
xntr vt vt 0 0 sg13_lv_nmos w=0.4u l=0.13u mm_ok=0
.control
set num_threads=1
tran 1p 5n
meas tran q_in when v(in)=0.6 rise=1
meas tran q_os when v(os)=0.6 rise=1
meas tran q_of when v(of)=0.6 rise=1
meas tran q_vt find v(vt) at=100p
let q_v1 = q_vt + 0.01
let q_v2 = q_vt - 0.01
meas tran q_ts when v(xs.mid)=q_vt fall=1
meas tran q_tf when v(xf.mid)=q_vt fall=1
meas tran q_s1 when v(xs.mid)=q_v1 fall=1
meas tran q_s2 when v(xs.mid)=q_v2 fall=1
meas tran q_f1 when v(xf.mid)=q_v1 fall=1
meas tran q_f2 when v(xf.mid)=q_v2 fall=1
meas tran q_es integ i(vdds) from=0 to=5n
meas tran q_ef integ i(vddf) from=0 to=5n
meas tran q_bmin min v(vbn) from=0.2n to=2.4n
meas tran q_bmax max v(vbn) from=0.2n to=2.4n
meas tran q_b0 find v(vbn) at=0.2n
* connected leg width of each side
let q_ns = 2.213
let q_nf = 5
let cell_slow_ps = (q_os - q_in) * 1e12
let cell_fast_ps = (q_of - q_in) * 1e12
let skew_ps = cell_slow_ps - cell_fast_ps
let fall_slow_ps = (q_ts - q_in) * 1e12
let fall_fast_ps = (q_tf - q_in) * 1e12
let trip_mv = q_vt * 1e3
let slope_slow_mv_ps = 20e-3 / (q_s2 - q_s1) * 1e-12 * 1e3
let slope_fast_mv_ps = 20e-3 / (q_f2 - q_f1) * 1e-12 * 1e3
* delay = fixed + k / legs, through both cells
let fixed_ps = (q_nf * cell_fast_ps - q_ns * cell_slow_ps) / (q_nf - q_ns)
let after_trip_slow_ps = cell_slow_ps - fall_slow_ps
let after_trip_fast_ps = cell_fast_ps - fall_fast_ps
let energy_slow_fj = -q_es * @vdds[dc] * 1e15
let energy_fast_fj = -q_ef * @vddf[dc] * 1e15
let line_kick_mv = max(q_b0 - q_bmin, q_bmax - q_b0) * 1e3
let line_mv = q_b0 * 1e3
echo "cell_slow_ps = $&cell_slow_ps"
echo "cell_fast_ps = $&cell_fast_ps"
echo "skew_ps = $&skew_ps"
echo "fall_slow_ps = $&fall_slow_ps"
echo "fall_fast_ps = $&fall_fast_ps"
echo "trip_mv = $&trip_mv"
echo "slope_slow_mv_ps = $&slope_slow_mv_ps"
echo "slope_fast_mv_ps = $&slope_fast_mv_ps"
echo "fixed_ps = $&fixed_ps"
echo "after_trip_slow_ps = $&after_trip_slow_ps"
echo "after_trip_fast_ps = $&after_trip_fast_ps"
echo "energy_slow_fj = $&energy_slow_fj"
echo "energy_fast_fj = $&energy_fast_fj"
echo "line_mv = $&line_mv"
echo "line_kick_mv = $&line_kick_mv"
.endc
.end
