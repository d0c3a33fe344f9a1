SAR core steps: each step as the shift of the threshold of the comparator that judges it
* e leads l by the residue r; every threshold is found by bisection on r, on both paths:
* decisions 1 (all ones) at 200, 300, 350 and 375 ps, and decisions 0 at 200, 100, 50 and
* 25 ps, which run the l-side legs of stages 2 and 3 and pair b of stage 4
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
ve ea 0 pulse(0 {vdd} 100p 50p 50p 8n 16n)
vl la 0 pulse(0 {vdd} {100p+r} 50p 50p 8n 16n)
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
* thresholds, in order: 200, 300, 350, 375 (decisions 1), 100, 50, 25 (decisions 0)
* q_bit: decision judged (3 is sar3); q_side: +1 above the threshold before, -1 below
* windows: the first threshold anywhere the gain trim can match (0.65 to 1.35 of the sink
* current gives 130 to 310 ps); a later one 0.36 to 1.64 of its step beyond the threshold
* before, with the steps scaled by the first; each bisection ends within 1 ps
let q_thr = vector(7)
let q_lo = vector(7)
let q_hi = vector(7)
let q_wlo = vector(7)
let q_whi = vector(7)
let q_step = vector(7)
let q_n = vector(7)
let q_bit = vector(7)
let q_side = vector(7)
let q_step[1] = 100e-12
let q_step[2] = 50e-12
let q_step[3] = 25e-12
let q_step[4] = 100e-12
let q_step[5] = 50e-12
let q_step[6] = 25e-12
let q_n[0] = 8
let q_n[1] = 7
let q_n[2] = 6
let q_n[3] = 5
let q_n[4] = 7
let q_n[5] = 6
let q_n[6] = 5
let q_bit[0] = 3
let q_bit[1] = 2
let q_bit[2] = 1
let q_bit[3] = 0
let q_bit[4] = 2
let q_bit[5] = 1
let q_bit[6] = 0
let q_side[1] = 1
let q_side[2] = 1
let q_side[3] = 1
let q_side[4] = -1
let q_side[5] = -1
let q_side[6] = -1
let q_wlo[0] = 120e-12
let q_whi[0] = 320e-12
* the slow middle nodes need 5 ps; 20 ps moved thresholds by 3 ps (doc/notes/step_bench_time_step.md)
let q_dt = 5e-12
* the first run is long enough for ss; later runs stop 0.25 ns after its done would come
* for a residue of 500 ps, beyond the last threshold at ss
let q_stop = 5e-9
let q_latest = 0
let q_err = 0
let q_runs = 0
let q_mid = 0
* a failed measure leaves the value made here, so each one is set to fail its check
let q_d = 1
let q_b3 = 0.6
let q_b2 = 0.6
let q_b1 = 0.6
let q_b0 = 0.6
let q_read = 0
let q_got = 0
let q_pre = 0
let q_bad = 0
let q_v = 0
let q_j = 0
let q_a = 0
let q_b = 0
let q_c = 0
let q_e = 0
let q_f = 0
let q_k = 0
let q_i = 0
let q_prev = 0
let q_scale = 1
while q_k < 7
  if q_k > 0
    if q_k = 4
      let q_prev = q_thr[0]
    else
      let q_prev = q_thr[q_k - 1]
    end
    let q_scale = q_thr[0] / 200e-12
    if q_side[q_k] > 0
      let q_wlo[q_k] = q_prev + 0.36 * q_step[q_k] * q_scale
      let q_whi[q_k] = q_prev + 1.64 * q_step[q_k] * q_scale
    else
      let q_wlo[q_k] = q_prev - 1.64 * q_step[q_k] * q_scale
      let q_whi[q_k] = q_prev - 0.36 * q_step[q_k] * q_scale
    end
  end
  let q_lo[q_k] = q_wlo[q_k]
  let q_hi[q_k] = q_whi[q_k]
  let q_i = 0
  while q_i < q_n[q_k]
    let q_mid = (q_lo[q_k] + q_hi[q_k]) / 2
    alterparam r = $&q_mid
    reset
    tran $&q_dt $&q_stop
    let q_runs = q_runs + 1
    meas tran q_d when v(done)=0.6 rise=1
    if q_runs = 1
      let q_stop = q_d + 0.5e-9 + (500e-12 - q_mid)
    end
    * read at the end of the run, at least 0.2 ns after done; a decision slowed by a
    * small input gets one longer run before it counts as a failure
    let q_read = q_stop - 20e-12
    if q_d > (q_read - 0.2e-9)
      let q_stop = q_d + 0.6e-9
      let q_read = q_stop - 20e-12
      tran $&q_dt $&q_stop
      let q_runs = q_runs + 1
      meas tran q_d when v(done)=0.6 rise=1
    end
    if q_d > (q_read - 0.2e-9)
      echo "sarsteps: done at $&q_d s, too late to read the decisions at r = $&q_mid s"
      let q_err = q_err + 1
    end
    if q_d > q_latest
      let q_latest = q_d
    end
    let q_v = vecmax(v(vdd))
    meas tran q_b3 find v(s3) at=$&q_read
    meas tran q_b2 find v(s2) at=$&q_read
    meas tran q_b1 find v(s1) at=$&q_read
    meas tran q_b0 find v(s0) at=$&q_read
    let q_bad = 0
    if abs(q_b3 - (0.5 * q_v)) < (0.4 * q_v)
      let q_bad = 1
    end
    if abs(q_b2 - (0.5 * q_v)) < (0.4 * q_v)
      let q_bad = 1
    end
    if abs(q_b1 - (0.5 * q_v)) < (0.4 * q_v)
      let q_bad = 1
    end
    if abs(q_b0 - (0.5 * q_v)) < (0.4 * q_v)
      let q_bad = 1
    end
    if q_bad = 1
      echo "sarsteps: a decision is not settled at r = $&q_mid s"
      let q_err = q_err + 1
    end
    let q_b3 = q_b3 gt (0.5 * q_v)
    let q_b2 = q_b2 gt (0.5 * q_v)
    let q_b1 = q_b1 gt (0.5 * q_v)
    let q_b0 = q_b0 gt (0.5 * q_v)
    * the decisions before the judged one must be those of the path
    let q_pre = 1
    if q_k = 1
      let q_pre = q_b3
    end
    if q_k = 2
      let q_pre = q_b3 * q_b2
    end
    if q_k = 3
      let q_pre = q_b3 * q_b2 * q_b1
    end
    if q_k = 4
      let q_pre = 1 - q_b3
    end
    if q_k = 5
      let q_pre = (1 - q_b3) * (1 - q_b2)
    end
    if q_k = 6
      let q_pre = (1 - q_b3) * (1 - q_b2) * (1 - q_b1)
    end
    if q_pre = 0
      echo "sarsteps: off the decision path at r = $&q_mid s"
      let q_err = q_err + 1
    end
    let q_got = q_b0
    if q_bit[q_k] = 3
      let q_got = q_b3
    end
    if q_bit[q_k] = 2
      let q_got = q_b2
    end
    if q_bit[q_k] = 1
      let q_got = q_b1
    end
    if q_got = 1
      let q_hi[q_k] = q_mid
    else
      let q_lo[q_k] = q_mid
    end
    let q_i = q_i + 1
  end
  let q_thr[q_k] = (q_lo[q_k] + q_hi[q_k]) / 2
  * both outcomes seen: no end of the bracket may still be its window's
  if q_lo[q_k] < q_wlo[q_k] + 1e-15
    echo "sarsteps: threshold $&q_k at the low edge of its window"
    let q_err = q_err + 1
  end
  if q_hi[q_k] > q_whi[q_k] - 1e-15
    echo "sarsteps: threshold $&q_k at the high edge of its window"
    let q_err = q_err + 1
  end
  let q_k = q_k + 1
end
let q_t = q_thr * 1e12
let q_l = q_lo * 1e12
let q_h = q_hi * 1e12
let q_wl = q_wlo * 1e12
let q_wh = q_whi * 1e12
let t200 = q_t[0]
let t300 = q_t[1]
let t350 = q_t[2]
let t375 = q_t[3]
let t100 = q_t[4]
let t50 = q_t[5]
let t25 = q_t[6]
* each threshold with its bracket and window, in ps
let q_j = 0
while q_j < 7
  let q_a = q_t[q_j]
  let q_b = q_l[q_j]
  let q_c = q_h[q_j]
  let q_e = q_wl[q_j]
  let q_f = q_wh[q_j]
  echo threshold $&q_a bracket $&q_b $&q_c window $&q_e $&q_f
  let q_j = q_j + 1
end
echo "threshold200_ps = $&t200"
echo "threshold300_ps = $&t300"
echo "threshold350_ps = $&t350"
echo "threshold375_ps = $&t375"
echo "threshold100_ps = $&t100"
echo "threshold50_ps = $&t50"
echo "threshold25_ps = $&t25"
let q_late = q_latest * 1e9
echo "done_latest_ns = $&q_late"
echo "runs = $&q_runs"
if q_err > 0
  echo "sarsteps: $&q_err failed checks; no steps are printed"
  * an unknown vector is an ngspice error, which voids the run
  let q_void = q_failed_checks
else
  let step200 = t200
  let step100 = t300 - t200
  let step50 = t350 - t300
  let step25 = t375 - t350
  let step100b = t200 - t100
  let step50b = t100 - t50
  let step25b = t50 - t25
  let lsb = (t375 - t25) / 14
  echo "step200_ps = $&step200"
  echo "step100_ps = $&step100"
  echo "step50_ps = $&step50"
  echo "step25_ps = $&step25"
  echo "step100b_ps = $&step100b"
  echo "step50b_ps = $&step50b"
  echo "step25b_ps = $&step25b"
  echo "sar_lsb_ps = $&lsb"
end
.endc
.end
