* calibration sar cosimulated in icarus
.subckt sar_digital clk en ecg ready cmp code4 code3 code2 code1 code0 reset strobe done dvdd vss

* inputs sliced at half of dvdd
ainput [%vd(ecg vss) %vd(cmp vss) %vd(ready vss) %vd(en vss) %vd(clk vss)]
+ [ecg_d cmp_d ready_d en_d clk_d] sar_slicer
.model sar_slicer adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=0.1n fall_delay=0.1n

* the compiled model is found from the project root, which the bench runner
* puts in place of $ROOT, and the path must be lower case because ngspice
* lowers the case of the whole model line
asar [ecg_d cmp_d ready_d en_d clk_d]
+ [done_d strobe_d reset_d code4_d code3_d code2_d code1_d code0_d] sar_model
.model sar_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.1n

* outputs at dvdd with 0.5 ns edges
aoutput [done_d strobe_d reset_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(done vss) %vd(strobe vss) %vd(reset vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] sar_driver
.model sar_driver dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=0.5n t_fall=0.5n

.ends sar_digital
