Coarse steps: residue jump at each flash threshold, from p and n to e and l
* dt = tp - tn; each comparator threshold is found by bisection on dt, then the residue
* l - e is timed 2 ps either side of it; a step is the jump, so D and the mux are included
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
.param dt=0
vp pa 0 pulse(0 {vdd} {0.75n+dt/2} 40p 40p 6n 12n)
vn na 0 pulse(0 {vdd} {0.75n-dt/2} 40p 40p 6n 12n)
* drivers like the edge latch buffers of the VTC
xpp1 pb pa vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp1 pb pa 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpp2 p pb vdd vdd sg13_lv_pmos w=3u l=0.13u
xnp2 p pb 0 0 sg13_lv_nmos w=1.5u l=0.13u
xpn1 nb na vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn1 nb na 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpn2 n nb vdd vdd sg13_lv_pmos w=3u l=0.13u
xnn2 n nb 0 0 sg13_lv_nmos w=1.5u l=0.13u
vrst rstb 0 {vdd}
xc p n rstb rstb vbc tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b vdd 0 coarse
xr tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b rstb vbc e l vdd 0 residue_sel
* SAR core input load
xle le e vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xne le e 0 0 sg13_lv_nmos w=1.5u l=0.13u
xll ll l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl ll l 0 0 sg13_lv_nmos w=1.5u l=0.13u
.control
set num_threads=1
let q_thr = vector(3)
let q_below = vector(3)
let q_above = vector(3)
let q_centre = vector(3)
let q_centre[0] = -400e-12
let q_centre[1] = 0
let q_centre[2] = 400e-12
* loop variables live in the first plot: a vector made after a tran is lost at the next one
let q_x = 0
let q_k = 0
while q_k < 3
  let q_lo = q_centre[q_k] - 40e-12
  let q_hi = q_centre[q_k] + 40e-12
  let q_n = 0
  while q_n < 7
    let q_mid = (q_lo + q_hi) / 2
    alterparam dt = $&q_mid
    reset
    tran 5p 2.8n
    if q_k = 0
      meas tran q_bit find v(c0a) at=2.75n
    end
    if q_k = 1
      meas tran q_bit find v(c1a) at=2.75n
    end
    if q_k = 2
      meas tran q_bit find v(c2a) at=2.75n
    end
    if q_bit > 0.6
      let q_hi = q_mid
    else
      let q_lo = q_mid
    end
    let q_n = q_n + 1
  end
  let q_thr[q_k] = (q_lo + q_hi) / 2
  let q_x = q_thr[q_k] - 2e-12
  alterparam dt = $&q_x
  reset
  tran 5p 2.8n
  meas tran q_te when v(e)=0.6 rise=1
  meas tran q_tl when v(l)=0.6 rise=1
  let q_below[q_k] = q_tl - q_te
  let q_x = q_thr[q_k] + 2e-12
  alterparam dt = $&q_x
  reset
  tran 5p 2.8n
  meas tran q_te when v(e)=0.6 rise=1
  meas tran q_tl when v(l)=0.6 rise=1
  let q_above[q_k] = q_tl - q_te
  let q_k = q_k + 1
end
let step1 = (q_below[0] - q_above[0] + 4e-12) * 1e12
let step2 = (q_below[1] - q_above[1] + 4e-12) * 1e12
let step3 = (q_below[2] - q_above[2] + 4e-12) * 1e12
let zero1 = q_above[0] * 1e12
let zero2 = q_above[1] * 1e12
let zero3 = q_above[2] * 1e12
let thr1 = q_thr[0] * 1e12
let thr2 = q_thr[1] * 1e12
let thr3 = q_thr[2] * 1e12
echo "step1_ps = $&step1"
echo "step2_ps = $&step2"
echo "step3_ps = $&step3"
echo "threshold1_ps = $&thr1"
echo "threshold2_ps = $&thr2"
echo "threshold3_ps = $&thr3"
echo "residue_at_threshold1_ps = $&zero1"
echo "residue_at_threshold2_ps = $&zero2"
echo "residue_at_threshold3_ps = $&zero3"
.endc
.end
