* Trim controller in d_cosim
* Build the model with "make cosim" before any deck that includes this file.
.subckt trim_ctrl clk rst_n start cmp f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 fuse_valid
+ gain_low fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 fl8 fl9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sense done vdd vss

* input thresholds
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss) %vd(fuse_valid vss) %vd(gain_low vss)
+ %vd(fl9 vss) %vd(fl8 vss) %vd(fl7 vss) %vd(fl6 vss) %vd(fl5 vss)
+ %vd(fl4 vss) %vd(fl3 vss) %vd(fl2 vss) %vd(fl1 vss) %vd(fl0 vss)
+ %vd(f9 vss) %vd(f8 vss) %vd(f7 vss) %vd(f6 vss) %vd(f5 vss)
+ %vd(f4 vss) %vd(f3 vss) %vd(f2 vss) %vd(f1 vss) %vd(f0 vss)]
+ [d_clk d_rst_n d_start d_cmp d_fuse_valid d_gain_low
+ d_fl9 d_fl8 d_fl7 d_fl6 d_fl5 d_fl4 d_fl3 d_fl2 d_fl1 d_fl0
+ d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ trim_ctrl_in
.model trim_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller, first input and first output bits are the vector MSBs
actrl [d_clk d_rst_n d_start d_cmp d_fuse_valid d_gain_low
+ d_fl9 d_fl8 d_fl7 d_fl6 d_fl5 d_fl4 d_fl3 d_fl2 d_fl1 d_fl0
+ d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [d_done d_sense d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ trim_ctrl_rtl
.model trim_ctrl_rtl d_cosim simulation="$ROOT/build/cosim/rx_trim_ctrl.so" delay=100p

* output drivers
aout [d_done d_sense d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [%vd(done vss) %vd(sense vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ trim_ctrl_out
.model trim_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f
.ends trim_ctrl
