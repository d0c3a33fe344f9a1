SAR core steps: each step as the shift of the threshold of the comparator that judges it
* e leads l by the residue r; every threshold is found by bisection on r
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
* drivers as strong as the edge mux
xpe1 eb ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xne1 eb ea 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpe2 e eb vdd vdd sg13_lv_pmos w=2u l=0.13u
xne2 e eb 0 0 sg13_lv_nmos w=1u l=0.13u
xpl1 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl1 lb la 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpl2 l lb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnl2 l lb 0 0 sg13_lv_nmos w=1u l=0.13u
vrst rstb 0 {vdd}
xs e l rstb rstb rstb rstb rstb vbn s3 s2 s1 s0 done vdd 0 sar_core
* logic inputs as load
cs3 s3 0 3f
cs2 s2 0 3f
cs1 s1 0 3f
cs0 s0 0 3f
.control
set num_threads=1
let q_thr = vector(4)
let q_centre = vector(4)
let q_centre[0] = 200e-12
let q_centre[1] = 300e-12
let q_centre[2] = 350e-12
let q_centre[3] = 375e-12
let q_k = 0
while q_k < 4
  let q_lo = q_centre[q_k] - 30e-12
  let q_hi = q_centre[q_k] + 30e-12
  let q_n = 0
  while q_n < 7
    let q_mid = (q_lo + q_hi) / 2
    alterparam r = $&q_mid
    reset
    tran 5p 3n
    if q_k = 0
      meas tran q_bit find v(s3) at=2.95n
    end
    if q_k = 1
      meas tran q_bit find v(s2) at=2.95n
    end
    if q_k = 2
      meas tran q_bit find v(s1) at=2.95n
    end
    if q_k = 3
      meas tran q_bit find v(s0) at=2.95n
    end
    if q_bit > 0.6
      let q_hi = q_mid
    else
      let q_lo = q_mid
    end
    let q_n = q_n + 1
  end
  let q_thr[q_k] = (q_lo + q_hi) / 2
  let q_k = q_k + 1
end
let step200 = q_thr[0] * 1e12
let step100 = (q_thr[1] - q_thr[0]) * 1e12
let step50 = (q_thr[2] - q_thr[1]) * 1e12
let step25 = (q_thr[3] - q_thr[2]) * 1e12
echo "step200_ps = $&step200"
echo "step100_ps = $&step100"
echo "step50_ps = $&step50"
echo "step25_ps = $&step25"
.endc
.end
