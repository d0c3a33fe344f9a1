* conversion sequencer: clock gates, reset pulse, hold latch, ramp, capture clock, decision latches
* Each gated clock edge resets the edge latches and the TDC for about 0.15 ns, so a late or
* missing done never stops the next conversion. The capture clock is done delayed; it and
* the decision latches under it hold therm and sar until about 1.0 ns after the next gated
* edge at tt and 0.7 ns at ff (pins), past the TDC reset and the logic's clock tree, where
* jontra_ctrl reads them as levels.
.subckt sequencer clk pd pd_a rst_force p n done t2 t1 t0 s3 s2 s1 s0
+ clk_g trk ramp rst_e clamp rstb_c rstb capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0 vdd vss

* clock stop on the pin: the first gate is a NOR2 with the raw pd, so in power-down no node
* that the supply charges follows the running clock (an inverter there drew 2.6 uA at ff)
xpc0 cg0  pd   vdd vdd sg13_lv_pmos w=4u l=0.13u       ; ck_b = NOR2 (clk, pd)
xpc1 ck_b clk  cg0 vdd sg13_lv_pmos w=4u l=0.13u
xnc0 ck_b pd   vss vss sg13_lv_nmos w=1u l=0.13u
xnc1 ck_b clk  vss vss sg13_lv_nmos w=1u l=0.13u
xpc2 cg1  pd   vdd vdd sg13_lv_pmos w=4u l=0.13u       ; NOR2 (ck_b, pd), the sampling edge on the inner device
xpc3 clk_g ck_b cg1 vdd sg13_lv_pmos w=4u l=0.13u
xnc2 clk_g ck_b vss vss sg13_lv_nmos w=1u l=0.13u
xnc3 clk_g pd  vss vss sg13_lv_nmos w=1u l=0.13u

* safe state
xps1 sm1  pd_a vdd vdd sg13_lv_pmos w=1u l=0.13u        ; NOR2 (pd_a, rst_force)
xps2 safe_b rst_force sm1 vdd sg13_lv_pmos w=1u l=0.13u
xns1 safe_b pd_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xns2 safe_b rst_force vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3 safe safe_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xns3 safe safe_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch-based clock gate: enable taken while clk_g is low, so no runt edge passes
xpg1 ckg_b clk_g vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xng1 ckg_b clk_g vss vss sg13_lv_nmos w=0.3u l=0.13u
xpl1 enl clk_g safe_b vdd sg13_lv_pmos w=0.5u l=0.13u   ; pass while clk_g low
xnl1 enl ckg_b safe_b vss sg13_lv_nmos w=0.5u l=0.13u
xpl2 enl_b enl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl2 enl_b enl vss vss sg13_lv_nmos w=0.3u l=0.13u
xpl3 enq enl_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl3 enq enl_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpl4 enl ckg_b enq vdd sg13_lv_pmos w=0.3u l=0.13u     ; keeper while clk_g high
xnl4 enl clk_g enq vss sg13_lv_nmos w=0.3u l=0.13u
xpa1 cs_b clk_g vdd vdd sg13_lv_pmos w=2u l=0.13u       ; NAND2 (clk_g, enq), on the sampling edge
xpa2 cs_b enq vdd vdd sg13_lv_pmos w=2u l=0.13u
xna1 cs_b clk_g ca1 vss sg13_lv_nmos w=2u l=0.13u
xna2 ca1 enq vss vss sg13_lv_nmos w=2u l=0.13u
xpa3 clk_s cs_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xna3 clk_s cs_b vss vss sg13_lv_nmos w=1u l=0.13u

* reset pulse on each gated clock edge: clk_s and clk_s inverted after three gates and 13 fF
xpu1 cu1 clk_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu1 cu1 clk_s vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu2 cu2 cu1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu2 cu2 cu1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu3 cu3 cu2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu3 cu3 cu2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcu1 cu2 vss cap_cmim w=3u l=3u                          ; 13 fF: the pulse must clear the edge latches at ss
xpu4 pul_b clk_s vdd vdd sg13_lv_pmos w=2u l=0.13u       ; NAND2 (clk_s, cu3)
xpu5 pul_b cu3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnu4 pul_b clk_s pu1 vss sg13_lv_nmos w=2u l=0.13u
xnu5 pu1 cu3 vss vss sg13_lv_nmos w=2u l=0.13u

* hold latch: set by the reset pulse, which wins; cleared once both edge latches are set
xpb1 pn_b p vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; NAND2 (p, n)
xpb2 pn_b n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnb1 pn_b p pb1 vss sg13_lv_nmos w=0.5u l=0.13u
xnb2 pb1 n vss vss sg13_lv_nmos w=0.5u l=0.13u
xph1 hold_b hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; hold_b = NAND2 (hold, pn_b)
xph2 hold_b pn_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnh1 hold_b hold hb1 vss sg13_lv_nmos w=0.5u l=0.13u
xnh2 hb1 pn_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpf1 set_b rst_any vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; set_b = NAND2 (rst_any, safe_b): the reset
xpf2 set_b safe_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; as it reaches the edge latches, so the set
xnf1 set_b rst_any sf1 vss sg13_lv_nmos w=1u l=0.13u   ; outlasts p and n, but never in the safe state
xnf2 sf1 safe_b vss vss sg13_lv_nmos w=1u l=0.13u
xph3 hold set_b vdd vdd sg13_lv_pmos w=2u l=0.13u       ; hold = NAND2 (set_b, hold_b)
xph4 hold hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xnh4 hold set_b hb2 vss sg13_lv_nmos w=1u l=0.13u
xnh5 hb2 hold_b vss vss sg13_lv_nmos w=1u l=0.13u

* trk: low while the gated clock is high or hold is set, and in the safe state; the clock
* itself opens the switches, five gates from the pin, and hold keeps them open
xpt0 hb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt0 hb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt1 tk_b cs_b vdd vdd sg13_lv_pmos w=4u l=0.13u        ; NAND3 (cs_b, hb, safe_b); the clock's side wide
xpt2 tk_b hb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpt4 tk_b safe_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnt1 tk_b cs_b tb1 vss sg13_lv_nmos w=3u l=0.13u
xnt2 tb1 hb tb2 vss sg13_lv_nmos w=3u l=0.13u
xnt4 tb2 safe_b vss vss sg13_lv_nmos w=3u l=0.13u
xpt3 trk tk_b vdd vdd sg13_lv_pmos w=4u l=0.13u          ; trk carries about 45 fF
xnt3 trk tk_b vss vss sg13_lv_nmos w=4u l=0.13u          ; the sampling edge

* ramp: trk delayed by about the sampler's opening, so the sinks start on open switches
xpr1 rm1 trk vdd vdd sg13_lv_pmos w=1u l=0.13u
xnr1 rm1 trk vss vss sg13_lv_nmos w=0.5u l=0.13u
xpr2 rm2 rm1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnr2 rm2 rm1 vss vss sg13_lv_nmos w=1u l=0.13u
xpr3 rm3 safe vdd vdd sg13_lv_pmos w=2u l=0.13u          ; NOR2 (rm2, safe)
xpr4 ramp rm2 rm3 vdd sg13_lv_pmos w=2u l=0.13u
xnr3 ramp rm2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr4 ramp safe vss vss sg13_lv_nmos w=0.5u l=0.13u

* done delayed, with the latch and its buffers at least 0.25 ns at ss: the flip-flops'
* set-up plus two gates
xpd1 dd1 done vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd1 dd1 done vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd2 dd2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u         ; dd4 = NOR2 (dd1, clk): a done can set the
xpd3 dd4 dd1 dd2 vdd sg13_lv_pmos w=1u l=0.13u         ; capture clock only while the clock is low, so
xnd2 dd4 dd1 vss vss sg13_lv_nmos w=0.3u l=0.13u       ; one left over from a conversion that the edge
xnd3 dd4 clk vss vss sg13_lv_nmos w=0.3u l=0.13u       ; cut short cannot capture the next one

* capture clock: NOR latch set by the delayed done, cleared by a short pulse after the next
* gated clock edge (or by safe), so it and the decision latches under it hold past the TDC
* reset and the logic's clock tree
xpu6 cu4 cu3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu6 cu4 cu3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu7 cu5 cu4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu7 cu5 cu4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu8 cu6 cu5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu8 cu6 cu5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcu2 cu4 vss cap_cmim w=2.3u l=2.3u
xcu3 cu5 vss cap_cmim w=2.3u l=2.3u
xpu9 cu7 cu6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnu9 cu7 cu6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcu4 cu7 vss cap_cmim w=2.3u l=2.3u
xpv1 cr_b cu6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; NAND2 (cu6, cu7)
xpv2 cr_b cu7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnv1 cr_b cu6 cv1 vss sg13_lv_nmos w=0.5u l=0.13u
xnv2 cv1 cu7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpv3 capr cr_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnv3 capr cr_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpq1 cq1 capr vdd vdd sg13_lv_pmos w=1u l=0.13u          ; NOR3 (capr, safe, cap_l)
xpq2 cq2 safe cq1 vdd sg13_lv_pmos w=1u l=0.13u
xpq3 capi cap_l cq2 vdd sg13_lv_pmos w=1u l=0.13u
xnq1 capi capr vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq2 capi safe vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq3 capi cap_l vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq4 cq4 dd4 vdd vdd sg13_lv_pmos w=1u l=0.13u           ; NOR2 (dd4, capi)
xpq5 cap_l capi cq4 vdd sg13_lv_pmos w=1u l=0.13u
xnq4 cap_l dd4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnq5 cap_l capi vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq6 cap_n capi vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq6 cap_n capi vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq7 capclk cap_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xnq7 capclk cap_n vss vss sg13_lv_nmos w=1u l=0.13u

* TDC and edge-latch reset: the pulse, or safe; every path of the TDC clears in parallel
xpe7 rst_any pul_b vdd vdd sg13_lv_pmos w=3u l=0.13u    ; NAND2 (pul_b, safe_b)
xpe8 rst_any safe_b vdd vdd sg13_lv_pmos w=3u l=0.13u
xne7 rst_any pul_b ra1 vss sg13_lv_nmos w=3u l=0.13u
xne8 ra1 safe_b vss vss sg13_lv_nmos w=3u l=0.13u
xpe9 rstb_c rst_any vdd vdd sg13_lv_pmos w=3u l=0.13u    ; the coarse line
xne9 rstb_c rst_any vss vss sg13_lv_nmos w=1.5u l=0.13u
xpf9 rstb rst_any vdd vdd sg13_lv_pmos w=1.5u l=0.13u    ; the delays, the mux and the SAR core; a weak
*                                                          pull-up lets the cells go about 50 ps after
*                                                          the paths behind them have cleared
xnf9 rstb rst_any vss vss sg13_lv_nmos w=3u l=0.13u
cwrs rstb vss 20f                                        ; wire estimate, rstb across the TDC
xpe10 rst_e pul_b vdd vdd sg13_lv_pmos w=3u l=0.13u     ; NAND2 (pul_b, safe_b) of its own, two gates
xpe11 rst_e safe_b vdd vdd sg13_lv_pmos w=3u l=0.13u    ; ahead of rst_any's buffers: the ramp starts
xne10 rst_e pul_b re1 vss sg13_lv_nmos w=2u l=0.13u     ; on it
xne11 re1 safe_b vss vss sg13_lv_nmos w=2u l=0.13u
xpe12 clamp safe_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; clamp = safe
xne12 clamp safe_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* decision latches: transparent while capclk is low, hold under it
xpk1 cap_b capclk vdd vdd sg13_lv_pmos w=1u l=0.13u
xnk1 cap_b capclk vss vss sg13_lv_nmos w=0.5u l=0.13u
xpit2 mt2 capclk t2 vdd sg13_lv_pmos w=0.5u l=0.13u
xnit2 mt2 cap_b t2 vss sg13_lv_nmos w=0.5u l=0.13u
xpmt2 bt2 mt2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnmt2 bt2 mt2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpot2 therm2 bt2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnot2 therm2 bt2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpft2 mt2 cap_b kt2 vdd sg13_lv_pmos w=0.3u l=0.13u
xnft2 mt2 capclk kt2 vss sg13_lv_nmos w=0.3u l=0.13u
xpkt2 kt2 bt2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnkt2 kt2 bt2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpit1 mt1 capclk t1 vdd sg13_lv_pmos w=0.5u l=0.13u
xnit1 mt1 cap_b t1 vss sg13_lv_nmos w=0.5u l=0.13u
xpmt1 bt1 mt1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnmt1 bt1 mt1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpot1 therm1 bt1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnot1 therm1 bt1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpft1 mt1 cap_b kt1 vdd sg13_lv_pmos w=0.3u l=0.13u
xnft1 mt1 capclk kt1 vss sg13_lv_nmos w=0.3u l=0.13u
xpkt1 kt1 bt1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnkt1 kt1 bt1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpit0 mt0 capclk t0 vdd sg13_lv_pmos w=0.5u l=0.13u
xnit0 mt0 cap_b t0 vss sg13_lv_nmos w=0.5u l=0.13u
xpmt0 bt0 mt0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnmt0 bt0 mt0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpot0 therm0 bt0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnot0 therm0 bt0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpft0 mt0 cap_b kt0 vdd sg13_lv_pmos w=0.3u l=0.13u
xnft0 mt0 capclk kt0 vss sg13_lv_nmos w=0.3u l=0.13u
xpkt0 kt0 bt0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnkt0 kt0 bt0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis3 ms3 capclk s3 vdd sg13_lv_pmos w=0.5u l=0.13u
xnis3 ms3 cap_b s3 vss sg13_lv_nmos w=0.5u l=0.13u
xpms3 bs3 ms3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnms3 bs3 ms3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpos3 sar3 bs3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnos3 sar3 bs3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpfs3 ms3 cap_b ks3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnfs3 ms3 capclk ks3 vss sg13_lv_nmos w=0.3u l=0.13u
xpks3 ks3 bs3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnks3 ks3 bs3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis2 ms2 capclk s2 vdd sg13_lv_pmos w=0.5u l=0.13u
xnis2 ms2 cap_b s2 vss sg13_lv_nmos w=0.5u l=0.13u
xpms2 bs2 ms2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnms2 bs2 ms2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpos2 sar2 bs2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnos2 sar2 bs2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpfs2 ms2 cap_b ks2 vdd sg13_lv_pmos w=0.3u l=0.13u
xnfs2 ms2 capclk ks2 vss sg13_lv_nmos w=0.3u l=0.13u
xpks2 ks2 bs2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnks2 ks2 bs2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis1 ms1 capclk s1 vdd sg13_lv_pmos w=0.5u l=0.13u
xnis1 ms1 cap_b s1 vss sg13_lv_nmos w=0.5u l=0.13u
xpms1 bs1 ms1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnms1 bs1 ms1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpos1 sar1 bs1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnos1 sar1 bs1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpfs1 ms1 cap_b ks1 vdd sg13_lv_pmos w=0.3u l=0.13u
xnfs1 ms1 capclk ks1 vss sg13_lv_nmos w=0.3u l=0.13u
xpks1 ks1 bs1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnks1 ks1 bs1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpis0 ms0 capclk s0 vdd sg13_lv_pmos w=0.5u l=0.13u
xnis0 ms0 cap_b s0 vss sg13_lv_nmos w=0.5u l=0.13u
xpms0 bs0 ms0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnms0 bs0 ms0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpos0 sar0 bs0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnos0 sar0 bs0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpfs0 ms0 cap_b ks0 vdd sg13_lv_pmos w=0.3u l=0.13u
xnfs0 ms0 capclk ks0 vss sg13_lv_nmos w=0.3u l=0.13u
xpks0 ks0 bs0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnks0 ks0 bs0 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
