bias_trim: ramp trim steps, coarse trim steps and turn-on after power-down
.param trimcode=0
.param ctrimcode=0

vdd vdd 0 {vdd}
iref vdd ibias 2u

vpd pd_a 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vt0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
vc0 ctrim0 0 {vdd*(ctrimcode-2*floor(ctrimcode/2))}
vc1 ctrim1 0 {vdd*(floor(ctrimcode/2)-2*floor(ctrimcode/4))}
vc2 ctrim2 0 {vdd*(floor(ctrimcode/4)-2*floor(ctrimcode/8))}

xb ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias

* loads: both ramp sinks and cascodes as in vtc, ramp sink current read at 0.25 V
vsk1 dk1 0 0.25
xsk1 dk1 vbn_ramp 0 0 sg13_lv_nmos w=2.65u l=0.5u
xsk2 0 vbn_ramp 0 0 sg13_lv_nmos w=2.65u l=0.5u
xca1 0 vcas 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xca2 0 vcas 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

* delay legs: one 1 um leg read at 0.6 V on each line, plus 20 um of leg gates
vls dls 0 0.6
xls dls vbn_sdt 0 0 sg13_lv_nmos w=1u l=0.5u
xgs 0 vbn_sdt 0 0 sg13_lv_nmos w=20u l=0.5u ng=4
vlc dlc 0 0.6
xlc dlc vbn_crs 0 0 sg13_lv_nmos w=1u l=0.5u
xgc 0 vbn_crs 0 0 sg13_lv_nmos w=20u l=0.5u ng=4

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsk1) i(vls) i(vlc) i(vdd) v(vcas) v(vdd)

* turn-on: each branch within 1% of its final current
tran 10p 100n 0 20p
let vddv = v(vdd)[0]
meas tran ipd avg i(vdd) from=0.2n to=0.9n
meas tran ir_end find i(vsk1) at=100n
meas tran is_end find i(vls) at=100n
meas tran ic_end find i(vlc) at=100n
let rlo = 0.99*ir_end
let rhi = 1.01*ir_end
let slo = 0.99*is_end
let shi = 1.01*is_end
let clo = 0.99*ic_end
let chi = 1.01*ic_end
* a line that never leaves the band reports the release time
let tr1 = 1.025n
let tr2 = 1.025n
let ts1 = 1.025n
let ts2 = 1.025n
let tc1 = 1.025n
let tc2 = 1.025n
meas tran tr1 when i(vsk1)=rlo cross=last
meas tran tr2 when i(vsk1)=rhi cross=last
meas tran ts1 when i(vls)=slo cross=last
meas tran ts2 when i(vls)=shi cross=last
meas tran tc1 when i(vlc)=clo cross=last
meas tran tc2 when i(vlc)=chi cross=last
meas tran ibias_branch avg i(vdd) from=95n to=100n
let ton_ramp = (max(tr1,tr2) - 1.025n)*1e9
let ton_sdt = (max(ts1,ts2) - 1.025n)*1e9
let ton_crs = (max(tc1,tc2) - 1.025n)*1e9
let ton_ns = max(ton_ramp, max(ton_sdt, ton_crs))
let p_uw = (-ibias_branch + 2e-6)*vddv*1e6
let ipd_ua = -ipd*1e6
let isdt_ua = -is_end*1e6
let ton_ramp = ton_ramp
echo "ton_ramp_ns = $&ton_ramp"
echo "ton_sdt_ns = $&ton_sdt"
echo "ton_crs_ns = $&ton_crs"
echo "ton_ns = $&ton_ns"
echo "power_uw = $&p_uw"
echo "ipd_ua = $&ipd_ua"
echo "isdt_leg_ua = $&isdt_ua"

* ramp trim: sink current of every code
setplot const
let vddv = tran1.vddv
let iramp = vector(16)
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  alter vpd dc = 0
  alter vt0 dc = b0*vddv
  alter vt1 dc = b1*vddv
  alter vt2 dc = b2*vddv
  alter vt3 dc = b3*vddv
  op
  let iramp[k] = -i(vsk1)
  let k = k + 1
end
let inom = (iramp[7] + iramp[8])/2
let code = vector(16)
let ideal = inom*(0.65 + 0.7*code/15)
let gerr = 100*(iramp/ideal - 1)
let istep = inom*0.7/15
let serr = vector(15)
let k = 0
while k < 15
  let serr[k] = 100*((iramp[k+1] - iramp[k])/istep - 1)
  let k = k + 1
end
let gain_err_pct = vecmax(abs(gerr))
let step_err_pct = vecmax(abs(serr))
let sink_nom_ua = inom*1e6
let span = iramp[15]/iramp[0]
echo "sink_nom_ua = $&sink_nom_ua"
echo "trim_gain_err_pct = $&gain_err_pct"
echo "trim_step_err_pct = $&step_err_pct"
echo "trim_span = $&span"

* coarse trim: coarse leg over delay leg against 1.035 - 0.01 code
setplot const
let rc = vector(8)
let k = 0
while k < 8
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  alter vc0 dc = b0*vddv
  alter vc1 dc = b1*vddv
  alter vc2 dc = b2*vddv
  op
  let rc[k] = i(vlc)/i(vls)
  let k = k + 1
end
let ccode = vector(8)
let cerr = 100*(rc - (1.035 - 0.01*ccode))
let cstep = vector(7)
let k = 0
while k < 7
  let cstep[k] = 100*(rc[k] - rc[k+1])
  let k = k + 1
end
let crs_err_pct = vecmax(abs(cerr))
let crs_step_min = vecmin(cstep)
let crs_step_max = vecmax(cstep)
echo "ctrim_err_pct = $&crs_err_pct"
echo "ctrim_step_min_pct = $&crs_step_min"
echo "ctrim_step_max_pct = $&crs_step_max"
.endc
.end
