SAR core steps: each step as the shift of the threshold of the comparator that judges it
* e leads l by the residue r; every threshold is found by a search on r, on both paths:
* decisions 1 (all ones) at 200, 300, 350 and 375 ps, and decisions 0 at 200, 100, 50 and
* 25 ps, which run the l-side legs of stages 2 and 3 and pair b of stage 4
vdd vdd 0 {vdd}
* the converter's own delay-leg lines, trims at mid code (the ramp trims drive nothing)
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
xbias ibias ctrim2 ctrim1 ctrim0 vbn vbc vbp vdd 0 bias_lines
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
* every run starts from the same operating point (the edges come after it); the first Newton
* attempt misses it and gmin stepping finds it, so start with gmin stepping
option noopiter klu
* thresholds, in order: 200, 300, 350, 375 (decisions 1), 100, 50, 25 (decisions 0)
* q_bit: decision judged (3 is sar3); q_side: +1 above the threshold before, -1 below
* windows: the first threshold anywhere the gain trim can match (0.65 to 1.35 of the sink
* current gives 130 to 310 ps); a later one 0.04 to 1.96 of its step beyond the threshold
* before, with the steps scaled by the first
* Each window is a grid of q_m cells (0.78 ps, then 1 ps times the first threshold over 200 ps),
* on which every probe lies. A search starts at cell q_ic (200 ps, or
* the step beyond the threshold before) and steps out by q_g cells, doubling, or farther where
* the probes' q_y point, until it has seen both decisions; then false position on q_y (Illinois)
* narrows its bracket down to q_span cells. The threshold is where q_y, interpolated between the
* bracket's ends, is zero (doc/notes/step_bench_search.md).
let q_thr = vector(7)
let q_lo = vector(7)
let q_hi = vector(7)
let q_wlo = vector(7)
let q_whi = vector(7)
let q_step = vector(7)
let q_m = vector(7)
let q_ic = vector(7)
let q_g = vector(7)
let q_bit = vector(7)
let q_side = vector(7)
let q_step[1] = 100e-12
let q_step[2] = 50e-12
let q_step[3] = 25e-12
let q_step[4] = 100e-12
let q_step[5] = 50e-12
let q_step[6] = 25e-12
let q_m[0] = 256
let q_m[1] = 192
let q_m[2] = 96
let q_m[3] = 48
let q_m[4] = 192
let q_m[5] = 96
let q_m[6] = 48
* 199.69 ps, the cell nearest to 200 ps
let q_ic[0] = 102
let q_ic[1] = 96
let q_ic[2] = 48
let q_ic[3] = 24
let q_ic[4] = 96
let q_ic[5] = 48
let q_ic[6] = 24
let q_g[0] = 4
let q_g[1] = 2
let q_g[2] = 2
let q_g[3] = 2
let q_g[4] = 2
let q_g[5] = 2
let q_g[6] = 2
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
* A run reads its decisions 0.3 ns after the comparator it judges has decided (then 77 ps
* from decision 3 to sar3, 30 ps from decisions 2 and 1 to theirs at tt; 160 and 100 ps at
* ss), or 0.2 ns after done: the first run, and those judging decision 0, whose output logic
* is the longest (120 ps at tt). It stops at q_cap without either, and then gets one longer
* run to q_cap2. The first run's q_cap is long enough for ss; later ones are 1.5 ns after its
* done.
let q_cap = 5e-9
let q_cap2 = 7e-9
let q_latest = 0
let q_err = 0
let q_runs = 0
let q_mid = 0
let q_del = 0
let q_vs = @vdd[dc]
let q_t1 = 0
let q_s = 0
let q_wait = 0
let q_d = 0
let q_b3 = 0
let q_b2 = 0
let q_b1 = 0
let q_b0 = 0
let q_da = 0
let q_db = 0
let q_read = 0
let q_x = 0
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
let q_p = 0
let q_ilo = 0
let q_ihi = 0
let q_lop = 0
let q_hip = 0
let q_gap = 0
let q_cell = 0
let q_prev = 0
let q_scale = 1
* regeneration time constant of the comparators at tt, for placing probes only
let q_tau = 35e-12
let q_tref = 0
let q_sec = 0
let q_xe = 0
let q_z = 0
let q_y = 0
let q_ylo = 0
let q_yhi = 0
let q_pp = 0
let q_yp = 0
let q_pq = 0
let q_yq = 0
let q_last = 0
let q_ylo0 = 0
let q_yhi0 = 0
* a search ends in a bracket of at most q_span cells, both of whose ends were probed
let q_span = 4
while q_k < 7
  if q_k > 0
    if q_k = 4
      let q_prev = q_thr[0]
    else
      let q_prev = q_thr[q_k - 1]
    end
    let q_scale = q_thr[0] / 200e-12
    if q_side[q_k] > 0
      let q_wlo[q_k] = q_prev + 0.04 * q_step[q_k] * q_scale
      let q_whi[q_k] = q_prev + 1.96 * q_step[q_k] * q_scale
    else
      let q_wlo[q_k] = q_prev - 1.96 * q_step[q_k] * q_scale
      let q_whi[q_k] = q_prev - 0.04 * q_step[q_k] * q_scale
    end
  end
  let q_cell = (q_whi[q_k] - q_wlo[q_k]) / q_m[q_k]
  let q_ilo = 0
  let q_ihi = q_m[q_k]
  let q_lop = 0
  let q_hip = 0
  let q_gap = q_g[q_k]
  let q_p = q_ic[q_k]
  let q_i = 0
  let q_last = 0
  while q_ihi - q_ilo > q_span
    if q_i > 0
      if q_lop * q_hip > 0
        * both decisions seen: false position on q_y, the end kept twice running halved
        let q_xe = q_ilo + (q_ihi - q_ilo) * q_ylo / (q_ylo - q_yhi)
        let q_p = floor(q_xe + 0.5)
      else
        * one decision seen: out by the gap, doubling, or farther to where the line through
        * the last two probes meets zero, up to four gaps
        let q_sec = 0
        if q_i > 1
          if abs(q_yp - q_yq) > (1e-3 * abs(q_yp))
            let q_xe = q_pp - q_yp * (q_pp - q_pq) / (q_yp - q_yq)
            let q_sec = 1
          end
        end
        if q_hip = 0
          let q_p = q_ilo + q_gap
          if q_sec = 1
            if q_xe > q_p
              let q_p = floor(q_xe) + 1
            end
          end
          if q_p > q_ilo + 4 * q_gap
            let q_p = q_ilo + 4 * q_gap
          end
        else
          let q_p = q_ihi - q_gap
          if q_sec = 1
            if q_xe < q_p
              let q_p = floor(q_xe)
            end
          end
          if q_p < q_ihi - 4 * q_gap
            let q_p = q_ihi - 4 * q_gap
          end
        end
        let q_gap = 2 * q_gap
      end
      if q_p > q_ihi - 1
        let q_p = q_ihi - 1
      end
      if q_p < q_ilo + 1
        let q_p = q_ilo + 1
      end
    end
    let q_mid = q_wlo[q_k] + q_p * q_cell
    let q_del = 100e-12 + q_mid
    * alter, not alterparam: the reset that alterparam needs loads the circuit again
    alter @vl[pulse] = [ 0 $&q_vs $&q_del 50p 50p 8n 16n ]
    let q_wait = 0
    if q_k + q_i = 0
      let q_wait = 1
    end
    if q_bit[q_k] = 0
      let q_wait = 1
    end
    * the event awaited: done, or the judged comparator's decision (either output, or its nor)
    if q_wait = 1
      set q_n1 = done
      set q_n2 = done
      set q_o = gt
    else
      set q_o = lt
      if q_k = 0
        set q_n1 = xs.d1e
        set q_n2 = xs.d1l
        set q_o = gt
      end
      if q_k = 1
        set q_n1 = xs.u2
        set q_n2 = xs.u2
      end
      if q_k = 4
        set q_n1 = xs.u2
        set q_n2 = xs.u2
      end
      if q_k = 2
        set q_n1 = xs.u3a
        set q_n2 = xs.u3a
      end
      if q_k = 5
        set q_n1 = xs.u3b
        set q_n2 = xs.u3b
      end
    end
    delete all
    stop when v($q_n1) $q_o 0.6
    stop when v($q_n2) $q_o 0.6
    stop when time gt $&q_cap
    tran $&q_dt $&q_cap2
    let q_runs = q_runs + 1
    let q_t1 = time[length(time) - 1]
    if q_t1 > q_cap
      * late: one longer run
      delete all
      stop when v($q_n1) $q_o 0.6
      stop when v($q_n2) $q_o 0.6
      resume
      let q_runs = q_runs + 1
      let q_t1 = time[length(time) - 1]
    end
    if q_t1 < q_cap2 - 1e-12
      let q_s = q_t1 + 0.32e-9
      if q_wait = 1
        let q_s = q_t1 + 0.22e-9
      end
      delete all
      stop when time gt $&q_s
      resume
    else
      if q_wait = 1
        echo "sarsteps: no done by $&q_cap2 s at r = $&q_mid s"
      else
        echo "sarsteps: the judged comparator undecided at $&q_cap2 s at r = $&q_mid s"
      end
      let q_err = q_err + 1
    end
    let q_read = time[length(time) - 1] - 20e-12
    * done, where the run has it before its read
    let q_x = vecmax((v(done) gt 0.6) * (time lt q_read))
    if q_x > 0.5
      meas tran q_d when v(done)=0.6 rise=1
      if q_d > q_latest
        let q_latest = q_d
      end
      if q_k + q_i = 0
        let q_cap = q_d + 1.5e-9
        let q_cap2 = q_cap + 2e-9
      end
    end
    let q_v = vecmax(v(vdd))
    meas tran q_b3 find v(s3) at=$&q_read
    meas tran q_b2 find v(s2) at=$&q_read
    meas tran q_b1 find v(s1) at=$&q_read
    meas tran q_b0 find v(s0) at=$&q_read
    * the comparators of the path and the one judged decided, their decisions settled
    let q_bad = 0
    meas tran q_da find v(xs.d1e) at=$&q_read
    meas tran q_db find v(xs.d1l) at=$&q_read
    if abs(q_da - q_db) < (0.8 * q_v)
      let q_bad = 1
    end
    if q_k > 0
      meas tran q_da find v(xs.d2e) at=$&q_read
      meas tran q_db find v(xs.d2l) at=$&q_read
      if abs(q_da - q_db) < (0.8 * q_v)
        let q_bad = 1
      end
    end
    if q_bit[q_k] < 2
      if q_side[q_k] > 0
        meas tran q_da find v(xs.d3ae) at=$&q_read
        meas tran q_db find v(xs.d3al) at=$&q_read
      else
        meas tran q_da find v(xs.d3be) at=$&q_read
        meas tran q_db find v(xs.d3bl) at=$&q_read
      end
      if abs(q_da - q_db) < (0.8 * q_v)
        let q_bad = 1
      end
    end
    if q_bit[q_k] = 0
      if q_side[q_k] > 0
        meas tran q_da find v(xs.d4aae) at=$&q_read
        meas tran q_db find v(xs.d4aal) at=$&q_read
      else
        meas tran q_da find v(xs.d4bbe) at=$&q_read
        meas tran q_db find v(xs.d4bbl) at=$&q_read
      end
      if abs(q_da - q_db) < (0.8 * q_v)
        let q_bad = 1
      end
    end
    if abs(q_b3 - (0.5 * q_v)) < (0.4 * q_v)
      let q_bad = 1
    end
    if q_bit[q_k] < 3
      if abs(q_b2 - (0.5 * q_v)) < (0.4 * q_v)
        let q_bad = 1
      end
    end
    if q_bit[q_k] < 2
      if abs(q_b1 - (0.5 * q_v)) < (0.4 * q_v)
        let q_bad = 1
      end
    end
    if q_bit[q_k] < 1
      if abs(q_b0 - (0.5 * q_v)) < (0.4 * q_v)
        let q_bad = 1
      end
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
    * q_y: the decision's sign, scaled by how long the judged comparator took; near the
    * threshold its time grows as tau ln(1/|r - threshold|), so q_y is nearly linear in r
    * the first run waits for done; its comparator's time is read from the waves
    if q_k + q_i = 0
      let q_z = (v(xs.d1e) gt 0.6) + (v(xs.d1l) gt 0.6)
      let q_t1 = vecmin(time + (q_z lt 0.5))
    end
    if q_i = 0
      let q_tref = q_t1
    end
    let q_y = (2 * q_got - 1) * exp((q_tref - q_t1) / q_tau)
    let q_pq = q_pp
    let q_yq = q_yp
    let q_pp = q_p
    let q_yp = q_y
    if q_got = 1
      if q_last > 0
        let q_ylo = q_ylo / 2
      end
      let q_ihi = q_p
      let q_yhi = q_y
      let q_yhi0 = q_y
      let q_hip = 1
      let q_last = 1
    else
      if q_last < 0
        let q_yhi = q_yhi / 2
      end
      let q_ilo = q_p
      let q_ylo = q_y
      let q_ylo0 = q_y
      let q_lop = 1
      let q_last = -1
    end
    let q_i = q_i + 1
  end
  let q_lo[q_k] = q_wlo[q_k] + q_ilo * q_cell
  let q_hi[q_k] = q_wlo[q_k] + q_ihi * q_cell
  let q_thr[q_k] = (q_lo[q_k] + q_hi[q_k]) / 2
  if q_lop * q_hip > 0
    let q_xe = q_ilo + (q_ihi - q_ilo) * q_ylo0 / (q_ylo0 - q_yhi0)
    let q_thr[q_k] = q_wlo[q_k] + q_xe * q_cell
  end
  * both decisions seen: no end of the bracket may still be its window's
  if q_lop = 0
    echo "sarsteps: threshold $&q_k at the low edge of its window"
    let q_err = q_err + 1
  end
  if q_hip = 0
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
let step200 = t200
let step100 = t300 - t200
let step50 = t350 - t300
let step25 = t375 - t350
let step100b = t200 - t100
let step50b = t100 - t50
let step25b = t50 - t25
let lsb = (t375 - t25) / 14
echo "threshold200_ps = $&t200"
echo "threshold300_ps = $&t300"
echo "threshold350_ps = $&t350"
echo "threshold375_ps = $&t375"
echo "threshold100_ps = $&t100"
echo "threshold50_ps = $&t50"
echo "threshold25_ps = $&t25"
echo "step200_ps = $&step200"
echo "step100_ps = $&step100"
echo "step50_ps = $&step50"
echo "step25_ps = $&step25"
echo "step100b_ps = $&step100b"
echo "step50b_ps = $&step50b"
echo "step25b_ps = $&step25b"
echo "sar_lsb_ps = $&lsb"
let q_late = q_latest * 1e9
echo "done_latest_ns = $&q_late"
echo "runs = $&q_runs"
echo "failed_checks = $&q_err"
.endc
.end
