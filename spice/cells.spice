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

* time comparator: da rises when a leads, db when b leads
.subckt tcomp a b arm da db vdd vss
xga a arm ab vdd vss nand2
xia ab ai vdd vss inv wp=1.2u wn=0.6u
xgb b arm bb vdd vss nand2
xib bb bi vdd vss inv wp=1.2u wn=0.6u
xla ai y x vdd vss nand2 wp=0.4u wn=1.5u
xlb bi x y vdd vss nand2 wp=0.4u wn=1.5u
* low trip, so a latch node held near mid-rail reads as undecided
xoa x da vdd vss inv wp=0.5u wn=1u
xob y db vdd vss inv wp=0.5u wn=1u
.ends

* window head and tail: the first gate loads a cell output as a comparator input does,
* the last clears the next cell's input at once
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

* residue delay chain: covers the flash decision and decode, clears with the reset
.subckt chain in out rstb rst vdd vss
xh in rstb w1 vdd vss win_head
xi1 w1 w2 vdd vss inv
xi2 w2 w3 vdd vss inv
xi3 w3 w4 vdd vss inv
xi4 w4 w5 vdd vss inv
xi5 w5 w6 vdd vss inv
xi6 w6 w7 vdd vss inv
xi7 w7 w8 vdd vss inv
xi8 w8 w9 vdd vss inv
xt w9 rst out vdd vss win_tail
.ends

* after the 400 ps step the long pair needs less gate delay
.subckt chain_long in out rstb rst vdd vss
xh in rstb w1 vdd vss win_head
xi1 w1 w2 vdd vss inv
xi2 w2 w3 vdd vss inv
xt w3 rst out vdd vss win_tail
.ends

.subckt nor3 a b c y vdd vss wp=3u wn=0.5u
xpc m2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb m1 b m2 vdd sg13_lv_pmos w={wp} l=0.13u
xpa y a m1 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* fan-out buffer between both-ways stages: loads a cell output as a comparator input
* does, and drives two cells
.subckt fanout in out rstb vdd vss
xh in rstb g vdd vss win_head
xb g out vdd vss inv wp=2u wn=1u
.ends
