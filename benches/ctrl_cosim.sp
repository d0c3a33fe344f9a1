jontra_ctrl RTL in Icarus through d_cosim, with kit cells at its ports

* Run from the repository root, where build/logic/jontra_ctrl.vvp is made.
.include sg13g2_stdcell.spice

vdvdd dvdd 0 {vdd}

* Clock and reset
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk_pin 100
* ivlng sets every input to 0 before the Verilog processes wait, so a reset
* held low from time zero is never seen. rst_n starts high to give a falling edge.
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd})
rrst rst_src rst_n 100

* Power-down from 23 to 39 ns
vpd pd_src 0 pwl(0 0 23n 0 23.05n {vdd} 39n {vdd} 39.05n 0)
rpd pd_src pd 100

* Clock stop on the pin, driven by the raw pd
xclkgate clk pd clk_pin dvdd 0 sg13g2_nor2b_1

* Capture clock, 4 ns after each edge whose conversion completes
* The conversion started at 21 ns is cut by pd, 71 ns misses its done,
* and 76 ns is the one aborted by rst_force.
vcap cap_src 0 pwl(0 0
+ 20n 0 20.05n {vdd} 21.1n {vdd} 21.15n 0
+ 55n 0 55.05n {vdd} 56.1n {vdd} 56.15n 0
+ 60n 0 60.05n {vdd} 61.1n {vdd} 61.15n 0
+ 65n 0 65.05n {vdd} 66.1n {vdd} 66.15n 0
+ 70n 0 70.05n {vdd} 71.1n {vdd} 71.15n 0
+ 90n 0 90.05n {vdd} 91.1n {vdd} 91.15n 0
+ 95n 0 95.05n {vdd} 96.1n {vdd} 96.15n 0
+ 100n 0 100.05n {vdd} 101.1n {vdd} 101.15n 0)
rcap cap_src capclk 100

* Decisions, changed 2 ns after each edge and held over the next one
* Conversions at 16, 51, 56, 61, 66, 86, 91 and 96 ns give
* 5, 22, 41, 63, 0, 50, 33 and 12; 27 is offered at 71 ns and never captured.
vt2 t2_src 0 pwl(0 0 63n 0 63.05n {vdd} 68n {vdd} 68.05n 0 88n 0 88.05n {vdd} 93n {vdd} 93.05n 0)
vt1 t1_src 0 pwl(0 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0 88n 0 88.05n {vdd} 98n {vdd} 98.05n 0)
vt0 t0_src 0 pwl(0 0 53n 0 53.05n {vdd} 68n {vdd} 68.05n 0 73n 0 73.05n {vdd} 78n {vdd} 78.05n 0
+ 88n 0 88.05n {vdd} 98n {vdd} 98.05n 0)
vs3 s3_src 0 pwl(0 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0 73n 0 73.05n {vdd} 78n {vdd} 78.05n 0
+ 98n 0 98.05n {vdd})
vs2 s2_src 0 pwl(0 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0 53n 0 53.05n {vdd} 58n {vdd} 58.05n 0
+ 63n 0 63.05n {vdd} 68n {vdd} 68.05n 0 98n 0 98.05n {vdd})
vs1 s1_src 0 pwl(0 0 53n 0 53.05n {vdd} 58n {vdd} 58.05n 0 63n 0 63.05n {vdd} 68n {vdd} 68.05n 0
+ 73n 0 73.05n {vdd} 78n {vdd} 78.05n 0 88n 0 88.05n {vdd} 93n {vdd} 93.05n 0)
vs0 s0_src 0 pwl(0 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0
+ 73n 0 73.05n {vdd} 78n {vdd} 78.05n 0 93n 0 93.05n {vdd} 98n {vdd} 98.05n 0)
rt2 t2_src therm2 100
rt1 t1_src therm1 100
rt0 t0_src therm0 100
rs3 s3_src sar3 100
rs2 s2_src sar2 100
rs1 s1_src sar1 100
rs0 s0_src sar0 100

* Logic
abridge_in [clk rst_n pd capclk therm2 therm1 therm0 sar3 sar2 sar1 sar0]
+ [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

actrl [clk_d rst_n_d pd_d capclk_d therm2_d therm1_d therm0_d sar3_d sar2_d sar1_d sar0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d valid_d pd_a_d rst_force_d] jontra_ctrl_rtl
.model jontra_ctrl_rtl d_cosim simulation="ivlng" sim_args=["build/logic/jontra_ctrl.vvp"] delay=10p

abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d valid_d pd_a_d rst_force_d]
+ [code5_b code4_b code3_b code2_b code1_b code0_b valid_b pd_a_b rst_force_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output cells and their next stage
xo5 code5 code5_b dvdd 0 sg13g2_buf_1
xo4 code4 code4_b dvdd 0 sg13g2_buf_1
xo3 code3 code3_b dvdd 0 sg13g2_buf_1
xo2 code2 code2_b dvdd 0 sg13g2_buf_1
xo1 code1 code1_b dvdd 0 sg13g2_buf_1
xo0 code0 code0_b dvdd 0 sg13g2_buf_1
xov valid valid_b dvdd 0 sg13g2_buf_1
xop pd_a pd_a_b dvdd 0 sg13g2_buf_1
xor rst_force rst_force_b dvdd 0 sg13g2_buf_1
xl5 code5_l code5 dvdd 0 sg13g2_inv_1
xl4 code4_l code4 dvdd 0 sg13g2_inv_1
xl3 code3_l code3 dvdd 0 sg13g2_inv_1
xl2 code2_l code2 dvdd 0 sg13g2_inv_1
xl1 code1_l code1 dvdd 0 sg13g2_inv_1
xl0 code0_l code0 dvdd 0 sg13g2_inv_1
xlv valid_l valid dvdd 0 sg13g2_inv_1
xlp pd_a_l pd_a dvdd 0 sg13g2_inv_1
xlr rst_force_l rst_force dvdd 0 sg13g2_inv_1

.control
set num_threads=1
save dvdd code5 code4 code3 code2 code1 code0 valid pd_a rst_force
tran 10p 104n 0 20p
linearize dvdd code5 code4 code3 code2 code1 code0 valid pd_a rst_force

* Expected outputs 1.5 ns after each clock edge (edges at 1 + 5k ns)
compose expect_code values 0 0 0 0 5 5 5 5 5 5 5 22 41 63 0 0 0 0 50 33 12
compose expect_valid values 0 0 0 0 1 0 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1
compose expect_pd_a values 1 1 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_force values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0

let threshold = dvdd[0] / 2
let failures = 0
let edge = 0
while edge lt 21
  let n = floor((2.5e-9 + 5e-9 * edge) / 10e-12 + 0.5)
  let seen = 32 * (code5[n] gt threshold) + 16 * (code4[n] gt threshold) + 8 * (code3[n] gt threshold)
  let seen = seen + 4 * (code2[n] gt threshold) + 2 * (code1[n] gt threshold) + (code0[n] gt threshold)
  let seen_valid = valid[n] gt threshold
  let seen_pd_a = pd_a[n] gt threshold
  let seen_force = rst_force[n] gt threshold
  let wrong = (seen ne expect_code[edge]) + (seen_valid ne expect_valid[edge])
  let wrong = wrong + (seen_pd_a ne expect_pd_a[edge]) + (seen_force ne expect_force[edge])
  if wrong gt 0
    let failures = failures + 1
  end
  let time_ns = 1 + 5 * edge
  echo "edge $&time_ns ns: code $&seen valid $&seen_valid pd_a $&seen_pd_a rst_force $&seen_force wrong $&wrong"
  let edge = edge + 1
end
echo "failures = $&failures"
.endc

.end
