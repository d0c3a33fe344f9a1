vtc_first_edge: sampler, vtc and bias, fastest trim code, 0.65 V on the low side
.param vdiff=0.4
.param trimcode=15
.param ctrimcode=3
.param vcm=0.85
.param tclk=1n
.param tper=5n

* supply and bench current
vdd vdd 0 {vdd}
iref vdd ibias 2u

* input through 100 ohm a side
vip sp 0 {vcm+vdiff/2}
vin sn 0 {vcm-vdiff/2}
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

* sequence: two conversions, the second is measured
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
save v(vsp) v(vsn) v(p) v(n) v(ramp) v(trk) v(vdd)
tran 1p 8n 0 2p
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
meas tran tclk2 when v(trk)=vh fall=1 from=5.5n
meas tran tramp2 when v(ramp)=vh rise=1 from=5.5n
* held value: the peak after the switches open, which includes their charge
meas tran vhp max v(vsp) from=6n to=6.4n
meas tran vhn max v(vsn) from=6n to=6.4n
let ap = vhp - 0.05
let bp = vhp - 0.15
let an = vhn - 0.05
let bn = vhn - 0.15
meas tran tap when v(vsp)=ap fall=1 from=6.1n
meas tran tbp when v(vsp)=bp fall=1 from=6.1n
meas tran tan when v(vsn)=an fall=1 from=6.1n
meas tran tbn when v(vsn)=bn fall=1 from=6.1n
meas tran tp when v(p)=vh rise=1 from=6n
meas tran tn when v(n)=vh rise=1 from=6n
meas tran trp trig v(p) val=vlo rise=1 from=6n targ v(p) val=vhi rise=1 from=6n
meas tran trn trig v(n) val=vlo rise=1 from=6n targ v(n) val=vhi rise=1 from=6n
let sp = 0.1/(tbp-tap)
let sn = 0.1/(tbn-tan)
let tstart = (tap - 0.05/sp + tan - 0.05/sn)/2
let first_ps = (min(tp,tn) - tstart)*1e12
let start_ps = (tstart - tclk2)*1e12
let vlow = min(vhp,vhn)
echo "first_edge_ps = $&first_ps"
echo "ramp_start_ps = $&start_ps"
echo "vheld_low = $&vlow"
.endc
.end
