Flash decision time and the margin of D, coarse line and residue selector
* R9: decision of the middle comparator for inputs from 10 ps down to 0.01 ps
* R10: for each pair, the time from the later comparator output that opens its mux gates to the
* delayed tap that they gate, 0.15 ps
* from the threshold that decides it; it must stay positive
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
xle le e vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xne le e 0 0 sg13_lv_nmos w=1.5u l=0.13u
xll ll l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl ll l 0 0 sg13_lv_nmos w=1.5u l=0.13u
.control
set num_threads=1
* gmin stepping first, as in the step decks; reset loads the circuit again and drops the
* option, so it follows every reset
* loop variables are made before the first tran, so every plot sees them
let q_thr = vector(3)
let q_in = vector(4)
let q_in[0] = 10e-12
let q_in[1] = 1e-12
let q_in[2] = 0.15e-12
let q_in[3] = 0.01e-12
let q_out = vector(4)
let q_margin = vector(4)
let q_centre = vector(3)
let q_centre[0] = -400e-12
let q_centre[1] = 0
let q_centre[2] = 400e-12
let q_lo = 0
let q_hi = 0
let q_mid = 0
let q_x = 0
let q_j = 0
let q_k = 0
let q_err = 0
* thresholds of the three comparators
while q_j < 3
  let q_lo = q_centre[q_j] - 60e-12
  let q_hi = q_centre[q_j] + 60e-12
  let q_k = 0
  while q_k < 14
    let q_mid = (q_lo + q_hi) / 2
    alterparam dt = $&q_mid
    reset
    option noopiter klu
    tran 2p 2.8n
    if q_j = 0
      meas tran q_bit find v(c0a) at=2.75n
    end
    if q_j = 1
      meas tran q_bit find v(c1a) at=2.75n
    end
    if q_j = 2
      meas tran q_bit find v(c2a) at=2.75n
    end
    if q_bit > 0.6
      let q_hi = q_mid
    else
      let q_lo = q_mid
    end
    let q_k = q_k + 1
  end
  let q_thr[q_j] = (q_lo + q_hi) / 2
  if q_lo = q_centre[q_j] - 60e-12
    let q_err = q_err + 1
    echo "flash_timing: threshold $&q_j at the low edge of its window"
  end
  if q_hi = q_centre[q_j] + 60e-12
    let q_err = q_err + 1
    echo "flash_timing: threshold $&q_j at the high edge of its window"
  end
  let q_j = q_j + 1
end
* R9: middle comparator, inputs measured from its own threshold
let q_k = 0
while q_k < 4
  let q_x = q_thr[1] + q_in[q_k]
  alterparam dt = $&q_x
  reset
  option noopiter klu
  tran 2p 2n
  meas tran q_t0 when v(tn0)=0.6 rise=1
  let q_s = v(c1a) + v(c1b)
  meas tran q_t1 when q_s=0.6 rise=1
  let q_out[q_k] = (q_t1 - q_t0) * 1e12
  let q_k = q_k + 1
end
* R10: each select against the delayed tap it gates, 0.15 ps from the threshold that decides it
let q_x = q_thr[2] - 0.15e-12
alterparam dt = $&q_x
reset
option noopiter klu
tran 2p 2.8n
meas tran q_sa when v(c2b)=0.6 rise=1
meas tran q_sb when v(c1a)=0.6 rise=1
let q_s2 = q_sa
if q_sb > q_s2
  let q_s2 = q_sb
end
meas tran q_tap when v(xr.dn0l)=0.6 rise=1
let q_margin[0] = (q_tap - q_s2) * 1e12
let q_x = q_thr[2] + 0.15e-12
alterparam dt = $&q_x
reset
option noopiter klu
tran 2p 2.8n
meas tran q_s3 when v(c2a)=0.6 rise=1
meas tran q_tap when v(xr.dn4s)=0.6 rise=1
let q_margin[1] = (q_tap - q_s3) * 1e12
let q_x = q_thr[0] + 0.15e-12
alterparam dt = $&q_x
reset
option noopiter klu
tran 2p 2.8n
meas tran q_sa when v(c1b)=0.6 rise=1
meas tran q_sb when v(c0a)=0.6 rise=1
let q_s1 = q_sa
if q_sb > q_s1
  let q_s1 = q_sb
end
meas tran q_tap when v(xr.dn0s)=0.6 rise=1
let q_margin[2] = (q_tap - q_s1) * 1e12
let q_x = q_thr[0] - 0.15e-12
alterparam dt = $&q_x
reset
option noopiter klu
tran 2p 2.8n
meas tran q_s0 when v(c0b)=0.6 rise=1
meas tran q_tap when v(xr.dn0s)=0.6 rise=1
let q_margin[3] = (q_tap - q_s0) * 1e12
let decide_10ps_ps = q_out[0]
let decide_1ps_ps = q_out[1]
let decide_150fs_ps = q_out[2]
let decide_10fs_ps = q_out[3]
let d_margin_bin2_ps = q_margin[0]
let d_margin_bin3_ps = q_margin[1]
let d_margin_bin1_ps = q_margin[2]
let d_margin_bin0_ps = q_margin[3]
echo "decide_10ps_ps = $&decide_10ps_ps"
echo "decide_1ps_ps = $&decide_1ps_ps"
echo "decide_150fs_ps = $&decide_150fs_ps"
echo "decide_10fs_ps = $&decide_10fs_ps"
echo "d_margin_bin3_ps = $&d_margin_bin3_ps"
echo "d_margin_bin2_ps = $&d_margin_bin2_ps"
echo "d_margin_bin1_ps = $&d_margin_bin1_ps"
echo "d_margin_bin0_ps = $&d_margin_bin0_ps"
echo "failed_checks = $&q_err"
.endc
.end
