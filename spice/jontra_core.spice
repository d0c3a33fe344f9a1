* Jontra analog core: every block on transistors, wired as the converter
* jontra_ctrl sits outside and meets the core at clk_g, capclk, therm, sar, pd_a and rst_force

.subckt jontra_core vinp vinn clk pd ibias trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0
+ pd_a rst_force clk_g capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0 vdd vss

xbias ibias pd_a trim3 trim2 trim1 trim0 ctrim2 ctrim1 ctrim0 vbn_ramp vcas vbn_sdt vbn_crs vdd vss bias
xsamp vinp vinn trk vsp vsn vdd vss sampler
xvtc  vsp vsn ramp rst_e clamp vbn_ramp vcas p n vdd vss vtc
xseq  clk pd pd_a rst_force p n done c2a c1a c0a d3 d2 d1 d0
+     clk_g trk ramp rst_e clamp rstb_c rstb capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0 vdd vss sequencer
xcrs  p n rstb_c rstb vbn_crs tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b vdd vss coarse
xres  tn0 tn4 tp0 tp4 tp8 c2a c2b c1a c1b c0a c0b rstb vbn_crs e l vdd vss residue_sel
xsar  e l rstb rstb rstb rstb rstb vbn_sdt d3 d2 d1 d0 done vdd vss sar_core

* wire estimates between blocks
cwe   e    vss 6f
cwl   l    vss 6f
cwd   done vss 4f
cwcap capclk vss 6f
.ends
