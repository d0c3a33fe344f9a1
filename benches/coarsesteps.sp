Coarse steps: residue jump at each flash threshold, from p and n to e and l
* dt = tp - tn; each comparator threshold is found by a search on dt, then the residue
* l - e is timed 1.5 ps beyond each end of its bracket; a step is the jump less the probes'
* spacing (the residue follows dt one to one), so D and the mux are included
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
.param dt=0
vp pa 0 pulse(0 {vdd} {0.45n+dt/2} 40p 40p 8n 16n)
vn na 0 pulse(0 {vdd} {0.45n-dt/2} 40p 40p 8n 16n)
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
* every run starts from the same operating point (the edges come after it); the first Newton
* attempt misses it and gmin stepping finds it, so start with gmin stepping
option noopiter klu
* thresholds at -400, 0 and +400 ps, judged by c0, c1 and c2; windows 0.4 to 1.6 times
* -400 and +400 ps, and +-240 ps about 0, which cover the coarse line over corners and ctrim.
* Each window is a grid of 64 cells of 7.5 ps: the probes need only the side of the threshold.
* A search starts at the middle cell, steps out by one cell, doubling, until it has seen both
* decisions, then halves its bracket down to one cell.
let q_thr = vector(3)
let q_lo = vector(3)
let q_hi = vector(3)
let q_wlo = vector(3)
let q_whi = vector(3)
let q_below = vector(3)
let q_above = vector(3)
let q_xb = vector(3)
let q_xa = vector(3)
let q_wlo[0] = -640e-12
let q_whi[0] = -160e-12
let q_wlo[1] = -240e-12
let q_whi[1] = 240e-12
let q_wlo[2] = 160e-12
let q_whi[2] = 640e-12
let q_m = 64
let q_cell = 7.5e-12
* the slow middle nodes need 5 ps, as in sarsteps (doc/notes/step_bench_time_step.md)
let q_dt = 5e-12
* A search run reads the comparator it judges 0.15 ns after it has decided; the probes, and
* the first run, read 0.2 ns after the residue's late edge l. A run stops at q_cap without its
* event, and then gets one longer run to q_cap2. The first run's q_cap is long enough for ss;
* later ones are 1.5 ns after its l.
let q_cap = 4e-9
let q_cap2 = 6e-9
let q_runs = 0
let q_err = 0
let q_x = 0
let q_v = 0
let q_a = 0
let q_b = 0
let q_read = 0
let q_te = 0
let q_tl = 0
let q_y = 0
let q_vs = @vdd[dc]
let q_dp = 0
let q_dn = 0
let q_t1 = 0
let q_s = 0
let q_wait = 0
let q_k = 0
let q_i = 0
let q_j = 0
let q_p = 0
let q_ilo = 0
let q_ihi = 0
let q_lop = 0
let q_hip = 0
let q_gap = 0
let q_probe = 0
let q_bad = 0
* thresholds expected from the taps' arrival at the comparators' inputs in the first run
* (c0: tn0 against tp4, c1: tn0 against tp0, c2: tn4 against tp0), which miss only by the
* comparator's offset: each search starts with the one cell that holds its estimate and goes
* straight to its probes, which see both decisions; a probe on the wrong side starts the
* search over from the middle of the window
let q_est = vector(3)
let q_have = 0
let q_from = 0
let q_tn0 = 0
let q_tn4 = 0
let q_tp0 = 0
let q_tp4 = 0
* loop variables live in the first plot: a vector made after a tran is lost at the next one
while q_k < 3
  let q_ilo = 0
  let q_ihi = q_m
  let q_lop = 0
  let q_hip = 0
  let q_gap = 1
  let q_p = q_m / 2
  let q_i = 0
  let q_probe = 0
  let q_from = 0
  if q_have > 0
    let q_from = 1
    let q_ilo = floor((q_est[q_k] - q_wlo[q_k]) / q_cell)
    if q_ilo < 1
      let q_ilo = 1
    end
    if q_ilo > q_m - 2
      let q_ilo = q_m - 2
    end
    let q_ihi = q_ilo + 1
  end
  * the search, then a probe below and one above
  while q_probe < 3
    if q_ihi - q_ilo < 1.5
      let q_probe = q_probe + 1
    end
    if q_probe = 0
      if q_i > 0
        if q_lop * q_hip > 0
          let q_p = floor((q_ilo + q_ihi) / 2)
        else
          if q_hip = 0
            let q_p = q_ilo + q_gap
          else
            let q_p = q_ihi - q_gap
          end
          let q_gap = 2 * q_gap
          if q_p > q_ihi - 1
            let q_p = floor((q_ilo + q_ihi) / 2)
          end
          if q_p < q_ilo + 1
            let q_p = floor((q_ilo + q_ihi) / 2)
          end
        end
      end
      let q_x = q_wlo[q_k] + q_p * q_cell
    end
    if q_probe = 1
      let q_x = q_wlo[q_k] + q_ilo * q_cell - 1.5e-12
      let q_xb[q_k] = q_x
    end
    if q_probe = 2
      let q_x = q_wlo[q_k] + q_ihi * q_cell + 1.5e-12
      let q_xa[q_k] = q_x
    end
    if q_probe < 3
      let q_dp = 0.45e-9 + q_x / 2
      let q_dn = 0.45e-9 - q_x / 2
      * alter, not alterparam: the reset that alterparam needs loads the circuit again
      alter @vp[pulse] = [ 0 $&q_vs $&q_dp 40p 40p 8n 16n ]
      alter @vn[pulse] = [ 0 $&q_vs $&q_dn 40p 40p 8n 16n ]
      let q_wait = 0
      if q_probe > 0
        let q_wait = 1
      end
      if q_k + q_i = 0
        let q_wait = 1
      end
      * the event awaited: l, or either output of the judged comparator
      set q_n1 = l
      set q_n2 = l
      if q_wait = 0
        if q_k = 0
          set q_n1 = c0a
          set q_n2 = c0b
        end
        if q_k = 1
          set q_n1 = c1a
          set q_n2 = c1b
        end
        if q_k = 2
          set q_n1 = c2a
          set q_n2 = c2b
        end
      end
      delete all
      stop when v($q_n1) gt 0.6
      stop when v($q_n2) gt 0.6
      stop when time gt $&q_cap
      tran $&q_dt $&q_cap2
      let q_runs = q_runs + 1
      let q_t1 = time[length(time) - 1]
      if q_t1 > q_cap
        * late: one longer run
        delete all
        stop when v($q_n1) gt 0.6
        stop when v($q_n2) gt 0.6
        resume
        let q_runs = q_runs + 1
        let q_t1 = time[length(time) - 1]
      end
      if q_t1 < q_cap2 - 1e-12
        let q_s = q_t1 + 0.17e-9
        if q_wait = 1
          let q_s = q_t1 + 0.22e-9
        end
        delete all
        stop when time gt $&q_s
        resume
      else
        if q_wait = 1
          echo "coarsesteps: residue edge too late to read at dt = $&q_x s"
        else
          echo "coarsesteps: comparator $&q_k undecided at $&q_cap2 s at dt = $&q_x s"
        end
        let q_err = q_err + 1
      end
      let q_read = time[length(time) - 1] - 20e-12
      let q_v = vecmax(v(vdd))
      if q_wait = 1
        * both residue edges, where the run has them before its read
        let q_y = vecmax((v(l) gt 0.6) * (time lt q_read))
        if q_y > 0.5
          meas tran q_tl when v(l)=0.6 rise=1
        else
          let q_tl = 1
        end
        let q_y = vecmax((v(e) gt 0.6) * (time lt q_read))
        if q_y > 0.5
          meas tran q_te when v(e)=0.6 rise=1
        else
          echo "coarsesteps: no early residue edge at dt = $&q_x s"
          let q_err = q_err + 1
          let q_te = 1
        end
        if q_k + q_i = 0
          if q_tl < 1
            let q_cap = q_tl + 1.5e-9
            let q_cap2 = q_cap + 2e-9
          end
        end
      end
      if q_k = 0
        meas tran q_a find v(c0a) at=$&q_read
        meas tran q_b find v(c0b) at=$&q_read
      end
      if q_k = 1
        meas tran q_a find v(c1a) at=$&q_read
        meas tran q_b find v(c1b) at=$&q_read
      end
      if q_k = 2
        meas tran q_a find v(c2a) at=$&q_read
        meas tran q_b find v(c2b) at=$&q_read
      end
      * decided: one output high, the other low
      if abs(q_a - q_b) < (0.8 * q_v)
        echo "coarsesteps: comparator $&q_k undecided at dt = $&q_x s"
        let q_err = q_err + 1
      end
      let q_a = q_a gt (0.5 * q_v)
      if q_probe = 0
        if q_a = 1
          let q_ihi = q_p
          let q_hip = 1
        else
          let q_ilo = q_p
          let q_lop = 1
        end
      end
      if q_k + q_i + q_have = 0
        meas tran q_tn0 when v(tn0)=0.6 rise=1
        meas tran q_tn4 when v(tn4)=0.6 rise=1
        meas tran q_tp0 when v(tp0)=0.6 rise=1
        meas tran q_tp4 when v(tp4)=0.6 rise=1
        let q_est[0] = q_x - (q_tp4 - q_tn0)
        let q_est[1] = q_x - (q_tp0 - q_tn0)
        let q_est[2] = q_x - (q_tp0 - q_tn4)
        let q_have = 1
        let q_from = 1
        let q_ilo = floor((q_est[0] - q_wlo[0]) / q_cell)
        if q_ilo < 1
          let q_ilo = 1
        end
        if q_ilo > q_m - 2
          let q_ilo = q_m - 2
        end
        let q_ihi = q_ilo + 1
      end
      if q_probe = 1
        let q_below[q_k] = q_tl - q_te
        if q_a = 1
          if q_from = 1
            let q_probe = 9
          else
            echo "coarsesteps: the probe below threshold $&q_k is above it"
            let q_err = q_err + 1
          end
        end
      end
      if q_probe = 2
        let q_above[q_k] = q_tl - q_te
        if q_a = 0
          if q_from = 1
            let q_probe = 9
          else
            echo "coarsesteps: the probe above threshold $&q_k is below it"
            let q_err = q_err + 1
          end
        end
      end
      if q_probe = 9
        * the estimate's cell missed: the whole search from the middle of the window
        let q_from = 0
        let q_probe = 0
        let q_ilo = 0
        let q_ihi = q_m
        let q_lop = 0
        let q_hip = 0
        let q_gap = 1
        let q_p = q_m / 2
        let q_i = -1
      end
      let q_i = q_i + 1
    end
  end
  if q_from = 1
    let q_lop = 1
    let q_hip = 1
  end
  let q_lo[q_k] = q_wlo[q_k] + q_ilo * q_cell
  let q_hi[q_k] = q_wlo[q_k] + q_ihi * q_cell
  let q_thr[q_k] = (q_lo[q_k] + q_hi[q_k]) / 2
  * both decisions seen: no end of the bracket may still be its window's
  if q_lop = 0
    echo "coarsesteps: threshold $&q_k at the low edge of its window"
    let q_err = q_err + 1
  end
  if q_hip = 0
    echo "coarsesteps: threshold $&q_k at the high edge of its window"
    let q_err = q_err + 1
  end
  let q_k = q_k + 1
end
let q_t = q_thr * 1e12
let q_l = q_lo * 1e12
let q_h = q_hi * 1e12
let q_wl = q_wlo * 1e12
let q_wh = q_whi * 1e12
let q_j = 0
* each threshold with its bracket and window, in ps
while q_j < 3
  let q_a = q_t[q_j]
  let q_b = q_l[q_j]
  let q_te = q_h[q_j]
  let q_tl = q_wl[q_j]
  let q_x = q_wh[q_j]
  echo threshold $&q_a bracket $&q_b $&q_te window $&q_tl $&q_x
  let q_j = q_j + 1
end
let step1 = (q_below[0] - q_above[0] + q_xa[0] - q_xb[0]) * 1e12
let step2 = (q_below[1] - q_above[1] + q_xa[1] - q_xb[1]) * 1e12
let step3 = (q_below[2] - q_above[2] + q_xa[2] - q_xb[2]) * 1e12
let zero1 = q_above[0] * 1e12
let zero2 = q_above[1] * 1e12
let zero3 = q_above[2] * 1e12
let thr1 = q_t[0]
let thr2 = q_t[1]
let thr3 = q_t[2]
echo "threshold1_ps = $&thr1"
echo "threshold2_ps = $&thr2"
echo "threshold3_ps = $&thr3"
echo "residue_above_threshold1_ps = $&zero1"
echo "residue_above_threshold2_ps = $&zero2"
echo "residue_above_threshold3_ps = $&zero3"
echo "step1_ps = $&step1"
echo "step2_ps = $&step2"
echo "step3_ps = $&step3"
echo "runs = $&q_runs"
echo "failed_checks = $&q_err"
.endc
.end
