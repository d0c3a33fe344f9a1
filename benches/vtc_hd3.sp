vtc_hd3: sampler, vtc and bias with a 97 MHz full-scale tone
.param trimcode=7
.param ctrimcode=3
.param vcm=0.85
.param vpk=0.2
.param tclk=1n
.param tper=5n
.param npts=64
.param ncyc=31
.param nwarm=2
.param ftone={ncyc/(npts*tper)}
.param tstop={tclk+(npts+nwarm)*tper}

* supply and bench current
vdd vdd 0 {vdd}
iref vdd ibias 2u

* tone through 100 ohm a side, coherent: 31 cycles in 64 conversions
vip sp 0 sin({vcm} {vpk} {ftone} 0 0 20)
vin sn 0 sin({vcm} {-vpk} {ftone} 0 0 20)
rsp sp vinp 100
rsn sn vinn 100

* trim and power-down, full swing
vpd pd_a 0 0
vt0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
vc0 ctrim0 0 {vdd*(ctrimcode-2*floor(ctrimcode/2))}
vc1 ctrim1 0 {vdd*(floor(ctrimcode/2)-2*floor(ctrimcode/4))}
vc2 ctrim2 0 {vdd*(floor(ctrimcode/4)-2*floor(ctrimcode/8))}
vclamp clamp 0 0

* sequence, the first two conversions are warm-up
* Each control reaches its pin through a two-inverter buffer, about 30 ps.
* trk falls on the clock edge, ramp rises 50 ps later, rst_e ends before it.
* ramp falls and tracking resumes once both edges are in, as the sequencer does,
* or at the end of the window
vtrk twin 0 pulse({vdd} 0 {tclk-55p} 50p 50p {2.45n} {tper})
vramp rwin 0 pulse(0 {vdd} {tclk+20p} 50p 50p {2.6n} {tper})
vbwin bwin 0 pulse(0 {vdd} {tclk+300p} 10p 10p {2.3n} {tper})
bseq ramp_s 0 v = (v(p) > {vdd/2} && v(n) > {vdd/2} && v(bwin) > {vdd/2}) ? 0 : v(rwin)
btrk trk_s 0 v = (v(p) > {vdd/2} && v(n) > {vdd/2} && v(bwin) > {vdd/2}) ? {vdd} : v(twin)
vrst rst_s 0 pulse(0 {vdd} {tclk-250p} 50p 50p {100p} {tper})
xbt trk_s trk vdd 0 drv k=3
xbr ramp_s ramp vdd 0 drv k=1
xbe rst_s rst_e vdd 0 drv k=2
.subckt drv a y vdd vss k=1
xp1 m a vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
xn1 m a vss vss sg13_lv_nmos w={k*0.5u} l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w={k*4u} l=0.13u
xn2 y m vss vss sg13_lv_nmos w={k*2u} l=0.13u
.ends drv

xb ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd 0 bias
xs vinp vinn trk vsp vsn vdd 0 sampler
xv vsp vsn ramp rst_e clamp vbn_ramp vcas p n vdd 0 vtc

* three TDC inputs on each edge
xlp1 lp p vdd vdd sg13_lv_pmos w=1u l=0.13u
xln1 lp p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlp2 lp2 p vdd vdd sg13_lv_pmos w=1u l=0.13u
xln2 lp2 p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlp3 lp3 p vdd vdd sg13_lv_pmos w=1u l=0.13u
xln3 lp3 p 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq1 lq n vdd vdd sg13_lv_pmos w=1u l=0.13u
xlr1 lq n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq2 lq2 n vdd vdd sg13_lv_pmos w=1u l=0.13u
xlr2 lq2 n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlq3 lq3 n vdd vdd sg13_lv_pmos w=1u l=0.13u
xlr3 lq3 n 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(p) v(n) v(trk) v(vdd)
tran 1p 331n 0 4p
let vh = v(vdd)[0]/2
let npts = 64
let nwarm = 2
let dtv = vector(npts)
let k = 0
while k < npts
  let kk = k + nwarm + 1
  meas tran tpk when v(p)=vh rise=$&kk
  meas tran tnk when v(n)=vh rise=$&kk
  let dtv[k] = (tpk - tnk)*1e12
  let k = k + 1
end
let idx = vector(npts)
let ph1 = 2*pi*31*idx/npts
let ph3 = 2*pi*29*idx/npts
let ac = dtv - mean(dtv)
let a1 = sqrt(mean(ac*cos(ph1))^2 + mean(ac*sin(ph1))^2)
let a3 = sqrt(mean(ac*cos(ph3))^2 + mean(ac*sin(ph3))^2)
let hd3_dbc = 20*log10(a3/a1)
let fund_ps = 2*a1
let dtmax = vecmax(dtv)
let dtmin = vecmin(dtv)
echo "hd3_dbc = $&hd3_dbc"
echo "fund_ps = $&fund_ps"
echo "dt_max_ps = $&dtmax"
echo "dt_min_ps = $&dtmin"
.endc
.end
