.subckt vtc vsp vsn ramp rst_e clamp vbn_ramp vcas p n vdd vss

* reset inversion
xr1 rst_b rst_e vdd vdd sg13_lv_pmos w=2u l=0.13u         $ drives the two qb reset pull-ups
xr2 rst_b rst_e vss vss sg13_lv_nmos w=1u l=0.13u
xr3 clamp_b clamp vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 clamp_b clamp vss vss sg13_lv_nmos w=0.5u l=0.13u

* line charge balance
* When clamp_b rises, the channels of the sinks and cascodes form and draw their charge
* from vbn_ramp and vcas, whose diodes take hundreds of ns to restore it. These two lose
* their channels at the same edge and hand that charge back, exactly at tt.
xbr clamp_b vbn_ramp clamp_b vss sg13_lv_nmos w=2.8u l=0.5u  $ sink's length, so it tracks their overdrive
xbc clamp_b vcas clamp_b vss sg13_lv_nmos w=3.75u l=0.13u

* one half a side
xhp vsp ramp rst_e rst_b clamp clamp_b vbn_ramp vcas p vdd vss vtc_half
xhn vsn ramp rst_e rst_b clamp clamp_b vbn_ramp vcas n vdd vss vtc_half

* wire estimate
cwsp vsp vss 2f
cwsn vsn vss 2f
cwramp ramp vss 4f
cwrst rst_e vss 4f
cwp p vss 8f
cwn n vss 8f
.ends vtc

.subckt vtc_half vs ramp rst_e rst_b clamp clamp_b vbn vcas out vdd vss

* sink, cascode, steering
* The sink never stops outside power-down. Once its latch is set, and before the
* ramp, its current is steered into vdd, so the bias lines see no turn-on or
* turn-off charge while the other side is still ramping.
xms x vbn xs vss sg13_lv_nmos w=2.65u l=0.5u              $ about 58 uA at code 7.5, 16x the bias diode
xmq xs clamp_b vss vss sg13_lv_nmos w=8u l=0.13u           $ off in the safe state, so the held bias lines draw nothing; 5 mV at 60 uA
xmc y vcas x vss sg13_lv_nmos w=6u l=0.13u ng=2           $ low Vdsat, holds x flat down to the detector trip
xma1 vs ramp ya vss sg13_lv_nmos w=2u l=0.13u             $ ramp gates the sink with no logic delay
xma2 ya qb y vss sg13_lv_nmos w=2u l=0.13u                $ the latch stops the sink
xmb vdd dump y vss sg13_lv_nmos w=2u l=0.13u              $ dump path, y near 0.5 V while steered away

* clamp
xmk vs clamp vss vss sg13_lv_nmos w=0.3u l=0.13u          $ minimum, empties 100 fF within a period

* ratioed detector, on while the ramp runs
* Its trip is Vtn plus a share of vdd - |Vtp|, so it rises at ss, where the
* chain behind it is slowest, and falls at ff, where the first edge is closest.
xdp det dump vdd vdd sg13_lv_pmos w=1.15u l=0.5u          $ trip 0.68 V at tt, below the 0.72 V low-side start
xdn det vs vss vss sg13_lv_nmos w=2u l=0.13u              $ about 3 fF on the ramp node
xdk det dump vss vss sg13_lv_nmos w=0.3u l=0.13u          $ holds det low while the load is off
xg1 det_b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ low trip, fires early on the slow det edge
xg2 det_b det vss vss sg13_lv_nmos w=2u l=0.13u

* edge latch, set through q by the detector, reset by rst_e
xls q det_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2        $ set device, overpowers xl4 within 30 ps
xl1 q1 rst_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xl2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u
xl3 q rst_e vss vss sg13_lv_nmos w=2u l=0.13u             $ clears q within a 100 ps rst_e at ss
xl4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u              $ weak hold, the set wins quickly
xl6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xl8 qb q vss vss sg13_lv_nmos w=1u l=0.13u
xl9 qb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u            $ reset pull-up; the inverter alone loses a short rst_e at ss

* dump = not (ramp and (qb or rst_e)): the sink starts while the last edge is still being
* cleared, not a latch and two gates after the reset
xd1 dump ramp vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2 dump qb dp vdd sg13_lv_pmos w=2u l=0.13u
xd6 dp rst_e vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3 dump ramp d1 vss sg13_lv_nmos w=1u l=0.13u
xd4 d1 qb vss vss sg13_lv_nmos w=1u l=0.13u
xd5 d1 rst_e vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer, skewed for the rising edge
xo1 o1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xo2 o1 q vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xo5 out o1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4        $ 24 ps 10-90% rise into 20 fF at tt
xo6 out o1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends vtc_half
