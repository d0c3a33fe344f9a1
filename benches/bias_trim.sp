bias_trim: wake from the power-down operating point, line currents, trims, power
.param trimcode=7
.param ctrimcode=3

vdd vdd 0 {vdd}
iref vdd ibias 2u

* pd_a follows the wake waveform while pden is 1, and is low when pden is 0
vpw pdw 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vpe pden 0 1
bpd pd_a 0 v = v(pdw)*v(pden)
vt0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
vc0 ctrim0 0 {vdd*(ctrimcode-2*floor(ctrimcode/2))}
vc1 ctrim1 0 {vdd*(floor(ctrimcode/2)-2*floor(ctrimcode/4))}
vc2 ctrim2 0 {vdd*(floor(ctrimcode/4)-2*floor(ctrimcode/8))}

xb ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias

* ramp loads: both sinks with their cascodes, one read at 0.6 V
vsk dsk 0 0.6
xkc dsk vcas xk 0 sg13_lv_nmos w=6u l=0.13u ng=2
xks xk vbn_ramp 0 0 sg13_lv_nmos w=2.65u l=0.5u
xks2 0 vbn_ramp 0 0 sg13_lv_nmos w=2.65u l=0.5u
xkc2 0 vcas 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
* vcas read as the current of a copy of its own diode
vcr dcr 0 0.8
xcr dcr vcas 0 0 sg13_lv_nmos w=0.15u l=8u

* delay legs: one unit read at 0.45 V on each line, 399 more units as load
vls dls 0 0.45
xls dls vbn_sdt 0 0 sg13_lv_nmos w=1u l=1u
xgs dgs vbn_sdt 0 0 sg13_lv_nmos w=1u l=1u m=399
vgs dgs 0 0.45
vlc dlc 0 0.45
xlc dlc vbn_crs 0 0 sg13_lv_nmos w=1u l=1u
xgc dgc vbn_crs 0 0 sg13_lv_nmos w=1u l=1u m=399
vgc dgc 0 0.45

.control
set num_threads=1

* final currents from the operating point with pd_a low
alter vpe dc = 0
op
let vddv = v(vdd)
let fin = vector(4)
let fin[0] = i(vls)
let fin[1] = i(vlc)
let fin[2] = i(vsk)
let fin[3] = i(vcr)
let p_uw = -i(vdd)*vddv*1e6
let vsdt = v(vbn_sdt)
let vcrs = v(vbn_crs)
let vrmp = v(vbn_ramp)
let vcs = v(vcas)
echo "power_uw = $&p_uw"
echo "v_sdt = $&vsdt  v_crs = $&vcrs  v_ramp = $&vrmp  v_cas = $&vcs"
setplot const
let fin = op1.fin
let vddv = op1.vddv

* wake: the transient starts from the operating point with pd_a high
alter vpe dc = 1
save i(vls) i(vlc) i(vsk) i(vcr) i(vdd)
tran 10p 61n 0 20p
meas tran ipd avg i(vdd) from=0.2n to=0.9n
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"

* settling: last time each current is outside 1% of its operating-point value.
* Outside at the last point, or later than 45 ns after release, is a failure.
let tend = 61e-9
let k = 0
foreach br vls vlc vsk vcr
  let ifin = const.fin[k]
  let dev = abs(i($br)/ifin - 1)
  let n = length(dev) - 1
  let tset = 0
  let j = n
  while j > 0
    if dev[j] > 0.01
      let tset = time[j]
      break
    end
    let j = j - 1
  end
  let ts_ns = (tset - 1.025e-9)*1e9
  let iu = -ifin*1e6
  if tset > tend - 15e-9
    echo "settle_ns_$br = fail (outside 1% at $&ts_ns ns, window edge)   i_ua_$br = $&iu"
  else
    echo "settle_ns_$br = $&ts_ns   i_ua_$br = $&iu"
  end
  let k = k + 1
end

* coarse ratio at ctrim 0, 3 and 7
setplot const
alter vpe dc = 0
foreach cc 0 3 7
  let c0 = $cc - 2*floor($cc/2)
  let c1 = floor($cc/2) - 2*floor($cc/4)
  let c2 = floor($cc/4) - 2*floor($cc/8)
  alter vc0 dc = c0*vddv
  alter vc1 dc = c1*vddv
  alter vc2 dc = c2*vddv
  op
  let rc = i(vlc)/i(vls)
  let rideal = (28 - $cc)/24
  let rerr = 100*(rc/rideal - 1)
  echo "ratio_ctrim$cc = $&rc   ideal $&rideal   err_pct $&rerr"
end

* ramp trim: sink current of every code
setplot const
let iramp = vector(16)
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  alter vt0 dc = b0*vddv
  alter vt1 dc = b1*vddv
  alter vt2 dc = b2*vddv
  alter vt3 dc = b3*vddv
  op
  let const.iramp[k] = -i(vsk)
  setplot const
  let k = k + 1
end
let inom = (iramp[7] + iramp[8])/2
let istep = inom*0.7/15
let serr = vector(15)
let k = 0
while k < 15
  let serr[k] = 100*((iramp[k+1] - iramp[k])/istep - 1)
  let k = k + 1
end
let sink_nom_ua = inom*1e6
let step_err_pct = vecmax(abs(serr))
let span0 = iramp[0]/inom
let span15 = iramp[15]/inom
echo "sink_nom_ua = $&sink_nom_ua"
echo "sink_code0_rel = $&span0   sink_code15_rel = $&span15"
echo "trim_step_err_pct = $&step_err_pct"
.endc
.end
