SAR core timing: decision times near the first threshold, leg margin and stage delays
* the threshold is bisected on r first; inputs are then set 10, 1 and 0.15 ps past it
vdd vdd 0 {vdd}
* the converter's own bias block, trims at mid code
vib vddib 0 {vdd}
iib vddib ibias 2u
vpd pd_a 0 0
vt3 trim3 0 0
vt2 trim2 0 {vdd}
vt1 trim1 0 {vdd}
vt0 trim0 0 {vdd}
vc2 ctrim2 0 0
vc1 ctrim1 0 {vdd}
vc0 ctrim0 0 {vdd}
xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn vbc vdd 0 bias
.param r=200p
ve ea 0 pulse(0 {vdd} 300p 50p 50p 4n 8n)
vl la 0 pulse(0 {vdd} {300p+r} 50p 50p 4n 8n)
* drivers as strong as the residue selector's output
xde1 ea eb vdd 0 inv
xde2 eb 0 e vdd 0 nor2 wp=4u wn=1u
xdl1 la lb vdd 0 inv
xdl2 lb 0 l vdd 0 nor2 wp=4u wn=1u
vrst rstb 0 {vdd}
xs e l rstb rstb rstb rstb rstb vbn s3 s2 s1 s0 done vdd 0 sar_core
cs3 s3 0 3f
cs2 s2 0 3f
cs1 s1 0 3f
cs0 s0 0 3f
.control
set num_threads=1
let q_in = vector(3)
let q_in[0] = 10e-12
let q_in[1] = 1e-12
let q_in[2] = 0.15e-12
let q_dec = vector(3)
let q_margin = vector(3)
let q_lo = 100e-12
let q_hi = 300e-12
let q_step = 0
let q_thr = 0
let q_mid = 0
let q_x = 0
let q_k = 0
while q_k < 12
  let q_mid = (q_lo + q_hi) / 2
  alterparam r = $&q_mid
  reset
  tran 1p 1.6n
  meas tran q_bit find v(xs.d1e) at=1.55n
  if q_bit > 0.5
    let q_hi = q_mid
  else
    let q_lo = q_mid
  end
  let q_k = q_k + 1
end
let q_thr = (q_lo + q_hi) / 2
let q_step = (q_hi - q_lo)
if q_thr - 100e-12 < 2 * q_step
  echo "sar_timing: threshold at the low edge of its window"
  * an unknown vector is an ngspice error, which voids the run
  let q_void = q_window_edge
end
if 300e-12 - q_thr < 2 * q_step
  echo "sar_timing: threshold at the high edge of its window"
  let q_void = q_window_edge
end
* decisions: l later by the input, so d1e wins; the legs must be in before i1l leaves its window
let q_k = 0
while q_k < 3
  let q_x = q_thr + q_in[q_k]
  alterparam r = $&q_x
  reset
  tran 1p 2n
  meas tran q_tl when v(xs.l1)=0.5 rise=1
  meas tran q_td when v(xs.d1e)=0.5 rise=1
  meas tran q_tw when v(xs.i1l)=0.5 rise=1
  let q_dec[q_k] = (q_td - q_tl) * 1e12
  let q_margin[q_k] = (q_tw - q_td) * 1e12
  let q_k = q_k + 1
end
* stage delays at a residue of 100 ps
alterparam r = 100e-12
reset
tran 2p 3n
meas tran q_e when v(e)=0.5 rise=1
meas tran q_l when v(l)=0.5 rise=1
meas tran q_e1 when v(xs.e1)=0.5 rise=1
meas tran q_l1 when v(xs.l1)=0.5 rise=1
meas tran q_i1e when v(xs.i1e)=0.5 rise=1
meas tran q_e2 when v(xs.e2)=0.5 rise=1
meas tran q_e3 when v(xs.e3a)=0.5 rise=1
meas tran q_e4 when v(xs.e4aa)=0.5 rise=1
meas tran q_done when v(done)=0.5 rise=1
let threshold200_ps = q_thr * 1e12
let decide_10ps_ps = q_dec[0]
let decide_1ps_ps = q_dec[1]
let decide_150fs_ps = q_dec[2]
let leg_margin_10ps_ps = q_margin[0]
let leg_margin_1ps_ps = q_margin[1]
let leg_margin_150fs_ps = q_margin[2]
let cell_slow1_ps = (q_e1 - q_e) * 1e12
let cell_fast1_ps = (q_l1 - q_l) * 1e12
let window_ps = (q_i1e - q_e1) * 1e12
let cell_slow2_ps = (q_e2 - q_i1e) * 1e12
let stage3_ps = (q_e3 - q_e2) * 1e12
let stage4_ps = (q_e4 - q_e3) * 1e12
let done_after_l_ps = (q_done - q_l) * 1e12
echo "threshold200_ps = $&threshold200_ps"
echo "decide_10ps_ps = $&decide_10ps_ps"
echo "decide_1ps_ps = $&decide_1ps_ps"
echo "decide_150fs_ps = $&decide_150fs_ps"
echo "leg_margin_10ps_ps = $&leg_margin_10ps_ps"
echo "leg_margin_1ps_ps = $&leg_margin_1ps_ps"
echo "leg_margin_150fs_ps = $&leg_margin_150fs_ps"
echo "cell_slow1_ps = $&cell_slow1_ps"
echo "cell_fast1_ps = $&cell_fast1_ps"
echo "window_ps = $&window_ps"
echo "cell_slow2_ps = $&cell_slow2_ps"
echo "stage3_ps = $&stage3_ps"
echo "stage4_ps = $&stage4_ps"
echo "done_after_l_ps = $&done_after_l_ps"
.endc
.end
