* calibration sar cosimulated in icarus
.subckt sar_digital clk en ready cmp hold force4 force3 force2 force1 force0
+ code4 code3 code2 code1 code0 reset strobe done dvdd vss

* inputs sliced at half of dvdd
ainput [%vd(cmp vss) %vd(ready vss) %vd(en vss) %vd(clk vss)]
+ [cmp_d ready_d en_d clk_d] sar_slicer
.model sar_slicer adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=0.1n fall_delay=0.1n

* the compiled model is found from the project root, which the bench runner
* puts in place of $ROOT, and the path must be lower case because ngspice
* lowers the case of the whole model line
asar [cmp_d ready_d en_d clk_d]
+ [done_d strobe_d reset_d sar4 sar3 sar2 sar1 sar0] sar_model
.model sar_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.1n

* code hold for the small-signal analyses
* Icarus cannot restart for the operating point of a later .ac or .noise, so
* the bench raises hold and drives the found code on force4 to force0 instead.
ahold [%vd(hold vss) %vd(force4 vss) %vd(force3 vss) %vd(force2 vss)
+ %vd(force1 vss) %vd(force0 vss)] [hold_d f4 f3 f2 f1 f0] sar_slicer
ainv hold_d run_d hold_inv
.model hold_inv d_inverter rise_delay=0.1n fall_delay=0.1n
asel4 [sar4 run_d] s4 hold_and
asel3 [sar3 run_d] s3 hold_and
asel2 [sar2 run_d] s2 hold_and
asel1 [sar1 run_d] s1 hold_and
asel0 [sar0 run_d] s0 hold_and
.model hold_and d_and rise_delay=0.1n fall_delay=0.1n
aforce4 [f4 hold_d] g4 hold_and
aforce3 [f3 hold_d] g3 hold_and
aforce2 [f2 hold_d] g2 hold_and
aforce1 [f1 hold_d] g1 hold_and
aforce0 [f0 hold_d] g0 hold_and
amux4 [s4 g4] code4_d hold_or
amux3 [s3 g3] code3_d hold_or
amux2 [s2 g2] code2_d hold_or
amux1 [s1 g1] code1_d hold_or
amux0 [s0 g0] code0_d hold_or
.model hold_or d_or rise_delay=0.1n fall_delay=0.1n

* outputs at dvdd with 0.5 ns edges
aoutput [done_d strobe_d reset_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(done vss) %vd(strobe vss) %vd(reset vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] sar_driver
.model sar_driver dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=0.5n t_fall=0.5n

.ends sar_digital
