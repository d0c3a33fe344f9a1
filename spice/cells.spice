.subckt inv a y vdd vss wp=1u wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand2 a b y vdd vss wp=0.6u wn=0.8u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u            ; data input next to the output
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nor2 a b y vdd vss wp=1.6u wn=0.4u
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u            ; data input next to the output
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand3 a b c y vdd vss wp=0.6u wn=1.2u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand4 a b c d y vdd vss wp=0.6u wn=2u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xnc m2 c m3 vss sg13_lv_nmos w={wn} l=0.13u
xnd m3 d vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* SDT cell: mid falls through the legs once in rises; out rises as mid crosses the
* inverter's trip. sk connects the skew legs. nb, ns: base and skew leg widths in um,
* all at L 1u on one line, so every delay is a ratio of leg currents.
.subckt sdt_cell in out sk rstb vbn vdd vss nb=1 ns=1
xpin  mid in   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xprst mid rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnin  mid in   x   vss sg13_lv_nmos w=3u l=0.13u     ; the legs, not the switch, set the current at ss
xleg  x   vbn  vss vss sg13_lv_nmos w={nb*1u} l=1u
xlegs y   vbn  vss vss sg13_lv_nmos w={ns*1u} l=1u
xsw   x   sk   y   vss sg13_lv_nmos w=1u l=0.13u
* three inverters, so every edge that leaves has one shape whatever the skew
xo1   mid o1  vdd vss inv wp=1u wn=0.4u
xo2   o1  o2  vdd vss inv wp=1u wn=0.5u
xo3   o2  out vdd vss inv wp=2u wn=1u
.ends

* time comparator: da rises when a leads, db when b leads; arm low resets
* x and y stand at vdd until an edge opens its side; both then fall to where the cross pair
* balances the loads, about 0.6 vdd at every corner, and regenerate there with the pair well
* above threshold. Each load turns off once its own output rises, so no current flows after a
* decision.
.subckt tcomp a b arm da db vdd vss
xf  t  arm vss vss sg13_lv_nmos w=3.5u l=0.13u     ; foot: nothing fires while arm is low
xft t  arm vdd vdd sg13_lv_pmos w=1u l=0.13u       ; in reset lifts t, and through the pair the low node, while the edges are still high
xna x  a   p   vss sg13_lv_nmos w=2u l=0.13u       ; inputs above the pair: p waits at 0, so x drops as soon as a opens
xnb y  b   q   vss sg13_lv_nmos w=2u l=0.13u
xnx p  y   t   vss sg13_lv_nmos w=3u l=0.13u       ; cross pair
xny q  x   t   vss sg13_lv_nmos w=3u l=0.13u
xlx x  da  vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; loads: weaker ones bring the balance point down to threshold, stronger ones slow the fall at ss
xly y  db  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrx x  arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; reset
xry y  arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbx x  vss bx  vdd sg13_lv_pmos w=0.15u l=0.5u     ; bleeders, about 1 uA: x and y are never left floating,
xbx2 bx vss vdd vdd sg13_lv_pmos w=0.15u l=4u      ; the long device's channel sits behind the short one
xby y  vss by  vdd sg13_lv_pmos w=0.15u l=0.5u
xby2 by vss vdd vdd sg13_lv_pmos w=0.15u l=4u
xux x  a   vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; back to undecided once its input falls, as the NAND2 latch
xuy y  b   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* trip below the balance point, so an undecided latch leaves both outputs low
xoa x da vdd vss inv wp=1.2u wn=1u
xob y db vdd vss inv wp=1.2u wn=1u
.ends

* a comparator input's load, for a tap that feeds fewer comparators; narrower than the
* input itself, whose drain is at vdd until it decides (delay matched within 0.3 ps at every corner)
.subckt tcomp_in a vss
xn vss a vss vss sg13_lv_nmos w=1.8u l=0.13u
.ends

* window head and tail: the first gate is one NAND2 on the cell output, the last clears the
* next cell's input at once
.subckt win_head in rstb y vdd vss
xg in rstb y vdd vss nand2
.ends
.subckt win_tail a rst y vdd vss
xg a rst y vdd vss nor2
.ends

.subckt buf a y vdd vss
xi1 a m vdd vss inv wp=0.5u wn=0.3u
xi2 m y vdd vss inv
.ends

* inter-stage window: a gate chain that covers the comparator's decision and its leg drive
.subckt window in out rstb rst vdd vss
xh in rstb w1 vdd vss win_head
xi1 w1 w2 vdd vss inv
xi2 w2 w3 vdd vss inv
xi3 w3 w4 vdd vss inv
xi4 w4 w5 vdd vss inv
xi5 w5 w6 vdd vss inv
xi6 w6 w7 vdd vss inv
xt w7 rst out vdd vss win_tail
.ends

* residue delay chain: covers the flash decision, clears with the reset
.subckt chain in out rstb rst vdd vss
xh in rstb w1 vdd vss win_head
xi1 w1 w2 vdd vss inv
xi2 w2 w3 vdd vss inv
xi3 w3 w4 vdd vss inv
xi4 w4 w5 vdd vss inv
xi5 w5 w6 vdd vss inv
xi6 w6 w7 vdd vss inv
xt w7 rst out vdd vss win_tail
.ends

* after the 400 ps step the long pair needs no more gate delay than its head and tail
.subckt chain_long in out rstb rst vdd vss
xh in rstb w1 vdd vss win_head
xt w1 rst out vdd vss win_tail
.ends

.subckt nor3 a b c y vdd vss wp=3u wn=0.5u
xpc m2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb m1 b m2 vdd sg13_lv_pmos w={wp} l=0.13u
xpa y a m1 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* fan-out buffer between both-ways stages: one NAND2 on the cell output, and drives two cells
.subckt fanout in out rstb vdd vss
xh in rstb g vdd vss win_head
xb g out vdd vss inv wp=2u wn=1u
.ends
