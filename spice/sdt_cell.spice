* selective delay tuning cell: a current-starved inverter into a plain inverter
* nb, ns: base and skew leg widths in um, ll: leg length; legs mirror vbn (30 uA/um at L 0.5u)
* sk = 1 keeps the skew leg in; sk = 0 removes it and delays out by the step
.subckt sdt_cell in out sk rstb vbn vdd vss nb=2 ns=0.5 ll=0.5
* precharge
xpin   mid in   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u    ; holds mid high between edges; small, mid cap sets the step
xprst  mid rstb vdd  vdd sg13_lv_pmos w=0.5u l=0.13u    ; TDC reset, parallel to the chain
* pull-down: the edge switch sits above the legs, so the leg sources never move and
* vbn sees only the legs' drain overlap, not their gate-source charge
xnin   mid in   x    vss sg13_lv_nmos w=1.5u l=0.13u    ; edge switch, wide enough that the legs set the current
xleg   x   vbn  vss  vss sg13_lv_nmos w={nb*1u} l={ll*1u}  ; base legs
xlegs  y   vbn  vss  vss sg13_lv_nmos w={ns*1u} l={ll*1u}  ; skew leg
xsw    x   sk   y    vss sg13_lv_nmos w=0.5u l=0.13u    ; skew switch
* output: three inverters, so the edge that leaves has one shape whatever the skew
xpo1   o1  mid  vdd  vdd sg13_lv_pmos w=1u l=0.13u
xno1   o1  mid  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xpo2   o2  o1   vdd  vdd sg13_lv_pmos w=1u l=0.13u
xno2   o2  o1   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xpo3   out o2   vdd  vdd sg13_lv_pmos w=2u l=0.13u
xno3   out o2   vss  vss sg13_lv_nmos w=1u l=0.13u
.ends
