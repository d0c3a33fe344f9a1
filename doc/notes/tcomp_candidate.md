# A faster time comparator

The arm-gated NAND2 latch in spice/cells.spice settles near mid-rail while it decides, where both devices of each inverter are close to threshold: its time constant grows from about 40 ps at tt to about 220 ps at ss (tcomp_decision_time.md). A StrongARM latch whose tails are the edges did no better (232 ps for 0.15 ps at tt in a quick bench), because it too regenerates at mid-rail.

The candidate below replaces the PMOS cross pair by PMOS loads at full gate drive. The edges open the inputs, the latch settles near 0.6 of the supply, where the NMOS pair is well above threshold at every corner, and each load is switched off by its own output, so no current flows after a decision. It was first built and run in a copy of the project and is now the netlist's tcomp, in the coarse flash and in every SAR stage; the SAR legs were set again for it (sar_steps_comparator.md).

```
.subckt tcomp a b arm da db vdd vss
xf  t  arm vss vss sg13_lv_nmos w=3.5u l=0.13u     ; foot
xft t  arm vdd vdd sg13_lv_pmos w=1u l=0.13u       ; lifts t in reset while the edges are still high
xna x  a   p   vss sg13_lv_nmos w=2u l=0.13u       ; inputs above the pair
xnb y  b   q   vss sg13_lv_nmos w=2u l=0.13u
xnx p  y   t   vss sg13_lv_nmos w=3u l=0.13u       ; cross pair
xny q  x   t   vss sg13_lv_nmos w=3u l=0.13u
xlx x  da  vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; loads, cut by their own output
xly y  db  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrx x  arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; reset
xry y  arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbx x  vss bx  vdd sg13_lv_pmos w=0.15u l=0.5u     ; bleeders, about 1 uA, for the operating point
xbx2 bx vss vdd vdd sg13_lv_pmos w=0.15u l=4u
xby y  vss by  vdd sg13_lv_pmos w=0.15u l=0.5u
xby2 by vss vdd vdd sg13_lv_pmos w=0.15u l=4u
xoa x da vdd vss inv wp=1.2u wn=1u                 ; trip below the balance point
xob y db vdd vss inv wp=1.2u wn=1u
.ends
```

| sar_timing, decision 1 | 10 / 1 / 0.15 ps (ps) | leg margin (ps) | later edge to done (ns) |
|---|---|---|---|
| candidate, tt | 81 / 140 / 188 | 160 / 102 / 53 | 1.49 |
| candidate, ss | 147 / 233 / 304 | 241 / 156 / 84 | 2.25 |
| candidate, ff | 58 / 99 / 132 | 115 / 74 / 40 | 1.11 |
| NAND2 latch, tt | 134 / 216 / 277 | 107 / 24 / -36 | 1.57 |

Its offset, from 20 mismatch samples of the comparator alone at tt, is 1.16 ps (1.93 ps at ss) against 2.1 ps for the NAND2 latch; its energy is 99 to 126 fJ a decision at tt against 72 to 83 fJ. It still misses the plan's 120 and 190 ps: at tt a 0.15 ps decision spends about 48 ps falling to the balance point, 115 ps regenerating (28 ps time constant) and 47 ps reaching the output, and the cross pair alone, with nothing attached, regenerates at 14 to 18 ps because the gate-drain overlap counts four times on each node. The budget needs a second look.

sar_timing bisected its threshold at a 5 ps step, which put the threshold 0.15 ps low, so its "0.15 ps" input was about 0.01 ps and read too slow (266 against 181 ps for the candidate at tt). It now bisects at 1 ps; the NAND2 latch's figures of 330 and 605 ps in the README came from the 5 ps bisection.
