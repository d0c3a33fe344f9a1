SDT cell jitter: pull-down current noise integrated over the middle node's fall (estimate)
* ngspice transients are noiseless, so the jitter is estimated from .noise at one operating
* point: the input high, the middle node held at the first inverter's trip by vm, and the
* current noise through vm integrated over the fall time T, from the input edge to the trip:
*   sigma_t^2 = (1 / I^2) * integral of S_i(f) T^2 sinc^2(f T) df, from 50 kHz (a 4096-point record)
* Only the pull-down path (input switch, legs and skew switch) is counted; the first inverter's
* own noise at its trip and the bias line's noise (common to every cell) are left out.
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
vrst rstb 0 {vdd}
* slow cell of stage 1 (skew legs off), the same cell with every leg on, and the slowest
* coarse tap (p+800, 0.8 um of legs on the coarse line)
vi ia 0 pulse(0 {vdd} 300p 50p 50p 4n 8n)
* driver as strong as the residue selector's output
xpd1 ib ia vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd1 ib ia 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpd2 in ib vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd2 in ib 0 0 sg13_lv_nmos w=1u l=0.13u
xs in outs 0 rstb vbn vdd 0 sdt_cell nb=2.213 ns=2.787
xf in outf vdd rstb vbn vdd 0 sdt_cell nb=2.213 ns=2.787
xc in outc 0 rstb vbc vdd 0 sdt_cell nb=0.80 ns=4.20
* loads as in the SAR core: a comparator input and the input of a window head's NAND2
xcs outs outf rstb das daf vdd 0 tcomp
xcc outc outf rstb dac dbc vdd 0 tcomp
xpls ws outs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnls ws outs 0 0 sg13_lv_nmos w=0.8u l=0.13u
xplf wf outf vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnlf wf outf 0 0 sg13_lv_nmos w=0.8u l=0.13u
xplc wc outc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnlc wc outc 0 0 sg13_lv_nmos w=0.8u l=0.13u
* first inverter alone, for its trip
vq qi 0 0.6
xpq qo qi vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq qo qi 0 0 sg13_lv_nmos w=0.4u l=0.13u
* noise: the input held high, mid held at the trip, the current sensed into h
vh ih 0 dc {vdd} ac 1
xns ih nouts 0 rstb vbn vdd 0 sdt_cell nb=2.213 ns=2.787
xnf ih noutf vdd rstb vbn vdd 0 sdt_cell nb=2.213 ns=2.787
xnc ih noutc 0 rstb vbc vdd 0 sdt_cell nb=0.80 ns=4.20
vms xns.mid ms 0
vts ms 0 0.6
vmf xnf.mid mf 0
vtf mf 0 0.6
hs hso 0 vms 1
hf hfo 0 vmf 1
vmc xnc.mid mc 0
vtc mc 0 0.6
hc hco 0 vmc 1
.control
set num_threads=1
* trip of the first inverter
dc vq 0.2 1 1m
meas dc q_trip when v(qo)=0.6 fall=1
set trip = "$&q_trip"
* fall times, input edge at mid-supply to the middle node at the trip
tran 1p 1.5n
meas tran q_tin when v(in)=0.6 rise=1
meas tran q_ts when v(xs.mid)=$trip fall=1
meas tran q_tf when v(xf.mid)=$trip fall=1
meas tran q_tc when v(xc.mid)=$trip fall=1
let q_a = q_ts - q_tin
let q_b = q_tf - q_tin
let q_c = q_tc - q_tin
set fall0 = "$&q_a"
set fall1 = "$&q_b"
set fall2 = "$&q_c"
alter vts dc = $trip
alter vtf dc = $trip
alter vtc dc = $trip
op
let q_a = abs(i(vms))
let q_b = abs(i(vmf))
let q_c = abs(i(vmc))
set cur0 = "$&q_a"
set cur1 = "$&q_b"
set cur2 = "$&q_c"
noise v(hso) vh dec 20 50k 200g
setplot previous
let q_s = onoise_spectrum * onoise_spectrum
let q_f = frequency
set spec0 = "$curplot"
noise v(hfo) vh dec 20 50k 200g
setplot previous
let q_s = onoise_spectrum * onoise_spectrum
let q_f = frequency
set spec1 = "$curplot"
noise v(hco) vh dec 20 50k 200g
setplot previous
let q_s = onoise_spectrum * onoise_spectrum
let q_f = frequency
set spec2 = "$curplot"
foreach j 0 1 2
  if $j = 0
    set nm = slow
    setplot $spec0
    let q_t = $fall0
    let q_i = $cur0
  end
  if $j = 1
    set nm = fast
    setplot $spec1
    let q_t = $fall1
    let q_i = $cur1
  end
  if $j = 2
    set nm = coarse800
    setplot $spec2
    let q_t = $fall2
    let q_i = $cur2
  end
  let q_n = length(q_f)
  let q_fm = (q_f[1,q_n - 1] + q_f[0,q_n - 2]) / 2
  let q_df = q_f[1,q_n - 1] - q_f[0,q_n - 2]
  let q_sm = (q_s[1,q_n - 1] + q_s[0,q_n - 2]) / 2
  let q_x = pi * q_fm * q_t
  let q_w = (sin(q_x) / q_x) * (sin(q_x) / q_x)
  let q_acc = mean(q_sm * q_df * q_w) * (q_n - 1) * q_t * q_t
  let q_sig = sqrt(q_acc) / q_i * 1e15
  * the same from 50 MHz (point 60 of the grid) up, where the spectrum is white
  let q_tail = q_sm[60,q_n - 2] * q_df[60,q_n - 2] * q_w[60,q_n - 2]
  let q_acw = mean(q_tail) * (q_n - 61) * q_t * q_t
  let q_sigw = sqrt(q_acw) / q_i * 1e15
  let q_tps = q_t * 1e12
  let q_iua = q_i * 1e6
  echo "fall_ps_$nm = $&q_tps"
  echo "current_ua_$nm = $&q_iua"
  echo "jitter_fs_$nm = $&q_sig"
  echo "jitter_above_50mhz_fs_$nm = $&q_sigw"
end
echo "trip_v = $trip"
.endc
.end
