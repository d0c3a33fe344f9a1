* set-reset time comparator: cross-coupled NAND pair with a shared arm foot
* da rises when a leads, db when b leads; both stay low while arm is low or undecided
.subckt tcomp a b arm da db vdd vss
* input buffers: keep the latch's kickback off the delay chain that feeds it
xpia  ab  a   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnia  ab  a   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpia2 ai  ab  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnia2 ai  ab  vss vss sg13_lv_nmos w=0.6u l=0.13u
xpib  bb  b   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnib  bb  b   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpib2 bi  bb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnib2 bi  bb  vss vss sg13_lv_nmos w=0.6u l=0.13u
* latch, a side
xpa1  la ai  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpa2  la arm vdd vdd sg13_lv_pmos w=0.2u l=0.13u        ; reset only, keep la light
xpa3  la lb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna1  la ai  sa  vss sg13_lv_nmos w=1.2u l=0.13u          ; input on top, nearest the latch node
xna2  sa lb  ft  vss sg13_lv_nmos w=1.2u l=0.13u
* latch, b side
xpb1  lb bi  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb2  lb arm vdd vdd sg13_lv_pmos w=0.2u l=0.13u
xpb3  lb la  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb1  lb bi  sb  vss sg13_lv_nmos w=1.2u l=0.13u
xnb2  sb la  ft  vss sg13_lv_nmos w=1.2u l=0.13u
* arm foot, shared
xnf   ft arm vss vss sg13_lv_nmos w=2.4u l=0.13u
* outputs: low threshold, so the latch's metastable level never passes
xpoa  da la vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnoa  da la vss vss sg13_lv_nmos w=0.5u l=0.13u
xpob  db lb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnob  db lb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
