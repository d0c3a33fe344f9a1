Time comparator alone: decision time, low-output excursion, energy and reset
* edges shaped by the SDT cell's last two inverters; each input also drives a window head,
* each output two NAND2 and the done NOR2, as in stages 3 and 4 of the SAR core
* the threshold is searched on dt (b later than a by dt) first; inputs are then set past it
* the bench's own devices carry no mismatch, so a mismatch sample's threshold is the comparator's offset
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
.param dt=0
* arm: 1.4 ns high, then low for the core's 0.3 ns reset pulse; the edges fall halfway through it
varm arm 0 pulse(0 {vdd} 100p 30p 30p 1.4n 1.73n)
va sa 0 pulse(0 {vdd} 300p 60p 60p 1.32n 4n)
vb sb 0 pulse(0 {vdd} {300p+dt} 60p 60p 1.32n 4n)
* drivers: the SDT cell's last two inverters
xpa1 ma sa vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0
xna1 ma sa 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
xpa2 a ma vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xna2 a ma 0 0 sg13_lv_nmos w=1u l=0.13u mm_ok=0
xpb1 mb sb vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0
xnb1 mb sb 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
xpb2 b mb vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xnb2 b mb 0 0 sg13_lv_nmos w=1u l=0.13u mm_ok=0
* window heads (NAND2, other input high)
xpwa wa a vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnwa wa a ma3 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnwa2 ma3 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xpwb wb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnwb wb b mb3 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnwb2 mb3 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xc a b arm da db vddc 0 tcomp
* output loads: two NAND2 (other input high) and the done NOR2 (other input low), each side
xpla1 la1 da vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnla1 la1 da ma1 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnla1s ma1 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xpla2 la2 da vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnla2 la2 da ma2 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnla2s ma2 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xpla3s ma4 0 vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xpla3 la3 da ma4 vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xnla3 la3 da 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
xplb1 lb1 db vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnlb1 lb1 db mb1 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnlb1s mb1 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xplb2 lb2 db vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok=0
xnlb2 lb2 db mb2 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xnlb2s mb2 vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0
xplb3s mb4 0 vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xplb3 lb3 db mb4 vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0
xnlb3 lb3 db 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0
.control
set num_threads=1
let q_in = vector(3)
let q_in[0] = 10e-12
let q_in[1] = 1e-12
let q_in[2] = 0.15e-12
let q_dec = vector(3)
let q_low = vector(3)
let q_en = vector(3)
let q_lo = -10e-12
let q_hi = 10e-12
let q_thr = 0
let q_x = 0
let q_v = 0
let q_k = 0
let q_tr = 0
let q_sa = 0
let q_sb = 0
let q_vs = @vdd[dc]
let q_t1 = 0
let q_got = 0
let q_y = 0
let q_ylo = 0
let q_yhi = 0
let q_last = 0
let q_tref = 0
let q_runs = 0
let q_tb0 = 0
let q_seen = 0
* regeneration time constant at tt, for placing probes only
let q_tau = 35e-12
* threshold: both window ends first, then false position (Illinois) on q_y, the decision's sign
* times exp(-t/tau), which a near tie's longer decision makes nearly linear in dt within about
* 10 ps (doc/notes/step_bench_search.md). Each run stops at the decision; da first means a won.
* The search stops at a bracket under 20 fs, at the zero of q_y between its ends, or after 16 runs.
while q_k < 16
  if q_k = 0
    let q_x = q_lo
  end
  if q_k = 1
    let q_x = q_hi
  end
  if q_k > 1
    let q_x = q_lo + (q_hi - q_lo) * q_ylo / (q_ylo - q_yhi)
  end
  let q_tb0 = 300e-12 + q_x
  alter @vb[pulse] = [ 0 $&q_vs $&q_tb0 60p 60p 1.32n 4n ]
  delete all
  stop when v(da) > 0.6
  stop when v(db) > 0.6
  tran 2p 1.2n
  let q_runs = q_runs + 1
  let q_t1 = time[length(time) - 1]
  let q_got = v(da)[length(time) - 1] gt v(db)[length(time) - 1]
  if q_t1 > 1.19e-9
    echo "tcomp_timing: undecided at dt = $&q_x s"
    let q_void = q_undecided
  end
  if q_k = 0
    let q_tref = q_t1
  end
  let q_y = (2 * q_got - 1) * exp((q_tref - q_t1) / q_tau)
  if q_k = 0
    if q_got = 1
      echo "tcomp_timing: threshold at the low edge of its window"
      let q_void = q_window_edge
    end
    let q_ylo = q_y
  end
  if q_k = 1
    if q_got = 0
      echo "tcomp_timing: threshold at the high edge of its window"
      let q_void = q_window_edge
    end
    let q_yhi = q_y
  end
  if q_k > 1
    if q_got = 1
      if q_last > 0
        let q_ylo = q_ylo / 2
      end
      let q_hi = q_x
      let q_yhi = q_y
      let q_last = 1
    else
      if q_last < 0
        let q_yhi = q_yhi / 2
      end
      let q_lo = q_x
      let q_ylo = q_y
      let q_last = -1
    end
  end
  let q_k = q_k + 1
  if q_k > 2
    if q_hi - q_lo < 20e-15
      let q_k = 99
    end
  end
end
if q_k < 99
  echo "tcomp_timing: the threshold search did not close within 16 runs"
  let q_void = q_search_open
end
let q_thr = q_lo + (q_hi - q_lo) * q_ylo / (q_ylo - q_yhi)
* decisions, then the reset: arm falls at 1.53 ns and rises at 1.83 ns, the edges fall at 1.68 ns
let q_k = 0
while q_k < 3
  let q_x = q_thr + q_in[q_k]
  let q_tb0 = 300e-12 + q_x
  alter @vb[pulse] = [ 0 $&q_vs $&q_tb0 60p 60p 1.32n 4n ]
  delete all
  tran 1p 2.5n
  meas tran q_tb when v(b)=0.5 rise=1
  meas tran q_td when v(da)=0.5 rise=1
  meas tran q_lm max v(db) from=0 to=1.5n
  meas tran q_q integ i(vddc) from=0 to=2.5n
  meas tran q_v find v(vdd) at=0
  let q_dec[q_k] = (q_td - q_tb) * 1e12
  let q_low[q_k] = q_lm * 1e3
  let q_en[q_k] = -q_q * q_v * 1e15
  let q_k = q_k + 1
end
meas tran q_ta when v(arm)=0.5 fall=1
meas tran q_tr when v(da)=0.1 fall=1
meas tran q_sa max v(da) from=1.9n to=2.5n
meas tran q_sb max v(db) from=1.9n to=2.5n
let decide_10ps_ps = q_dec[0]
let decide_1ps_ps = q_dec[1]
let decide_150fs_ps = q_dec[2]
let low_max_10ps_mv = q_low[0]
let low_max_1ps_mv = q_low[1]
let low_max_150fs_mv = q_low[2]
let energy_10ps_fj = q_en[0]
let energy_150fs_fj = q_en[2]
let threshold_fs = q_thr * 1e15
let reset_ps = (q_tr - q_ta) * 1e12
let stale_mv = max(q_sa, q_sb) * 1e3
echo "threshold_fs = $&threshold_fs"
echo "decide_10ps_ps = $&decide_10ps_ps"
echo "decide_1ps_ps = $&decide_1ps_ps"
echo "decide_150fs_ps = $&decide_150fs_ps"
echo "low_max_10ps_mv = $&low_max_10ps_mv"
echo "low_max_1ps_mv = $&low_max_1ps_mv"
echo "low_max_150fs_mv = $&low_max_150fs_mv"
echo "energy_10ps_fj = $&energy_10ps_fj"
echo "energy_150fs_fj = $&energy_150fs_fj"
echo "reset_ps = $&reset_ps"
echo "stale_mv = $&stale_mv"
echo "runs = $&q_runs"
.endc
.end
