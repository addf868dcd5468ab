.subckt joilc_logic CLK RST_N TRIM DECISION CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 DONE VDD VSS

* INPUT BRIDGES
* The threshold sits at the deck's .param vdd over two with no band between, because an X
* on CLK would give the logic two rising edges.
aadc [%vd(CLK VSS) %vd(RST_N VSS) %vd(TRIM VSS) %vd(DECISION VSS)
+ %vd(CODE_IN4 VSS) %vd(CODE_IN3 VSS) %vd(CODE_IN2 VSS) %vd(CODE_IN1 VSS) %vd(CODE_IN0 VSS)]
+ [clk_d rst_n_d trim_d decision_d in4_d in3_d in2_d in1_d in0_d] joilc_logic_adc
.model joilc_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* TRIM LOGIC
* Icarus takes the module's inputs then its outputs in port order, each vector MSB first.
alogic [clk_d rst_n_d trim_d decision_d in4_d in3_d in2_d in1_d in0_d]
+ [out4_d out3_d out2_d out1_d out0_d done_d] joilc_logic_trim
.model joilc_logic_trim d_cosim simulation="ivlng" sim_args=["joilc_trim.vvp"] delay=300p

* OUTPUT BRIDGES
adac [out0_d out1_d out2_d out3_d out4_d done_d]
+ [%vd(out0_a VSS) %vd(out1_a VSS) %vd(out2_a VSS) %vd(out3_a VSS) %vd(out4_a VSS) %vd(done_a VSS)]
+ joilc_logic_dac
.model joilc_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* KIT BUFFERS
xout0 out0_a VSS VSS VDD VDD CODE_OUT0 sky130_fd_sc_hd__buf_2
xout1 out1_a VSS VSS VDD VDD CODE_OUT1 sky130_fd_sc_hd__buf_2
xout2 out2_a VSS VSS VDD VDD CODE_OUT2 sky130_fd_sc_hd__buf_2
xout3 out3_a VSS VSS VDD VDD CODE_OUT3 sky130_fd_sc_hd__buf_2
xout4 out4_a VSS VSS VDD VDD CODE_OUT4 sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends
