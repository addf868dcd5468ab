trim search through the logic and the tester with a behavioural comparator

.include header.spice
.include threshold.spice
.include ../../spice/joilc_logic.spice
.include ../../spice/tester.spice

vvdd vdd 0 {vdd}

xlogic clk rst_n trim decision code_in0 code_in1 code_in2 code_in3 code_in4
+ code_out0 code_out1 code_out2 code_out3 code_out4 done vdd 0 joilc_logic

xtester done code_out0 code_out1 code_out2 code_out3 code_out4 clk rst_n trim en
+ code_in0 code_in1 code_in2 code_in3 code_in4 bank0 bank1 bank2 bank3 timeout vdd 0
+ joilc_tester

* COMPARATOR MODEL
* The half code keeps the comparison away from the integer the search lands on.
bcode code 0 v = (v(code_out0) > vdd/2) + 2*(v(code_out1) > vdd/2) + 4*(v(code_out2) > vdd/2)
+ + 8*(v(code_out3) > vdd/2) + 16*(v(code_out4) > vdd/2)
babove above 0 v = v(code) > threshold + 0.5 ? vdd : 0
aabove [%v(above) %v(clk)] [above_d clk_d] decide_adc
.model decide_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclock clk_d strobe_d decide_inverter
.model decide_inverter d_inverter rise_delay=10p fall_delay=10p
alatch above_d strobe_d null null decision_d null decide_latch
.model decide_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p
+ fall_delay=10p ic=0
adecide [decision_d] [%v(decision)] decide_dac
.model decide_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.save v(done) v(timeout) v(code_in0) v(code_in1) v(code_in2) v(code_in3) v(code_in4)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)

.control
tran 0.1n 1.9u
meas tran done_rise when v(done)=0.9 rise=1
meas tran timeout_end find v(timeout) at=1.9u
meas tran in0 find v(code_in0) at=1.9u
meas tran in1 find v(code_in1) at=1.9u
meas tran in2 find v(code_in2) at=1.9u
meas tran in3 find v(code_in3) at=1.9u
meas tran in4 find v(code_in4) at=1.9u
meas tran out0 find v(code_out0) at=1.9u
meas tran out1 find v(code_out1) at=1.9u
meas tran out2 find v(code_out2) at=1.9u
meas tran out3 find v(code_out3) at=1.9u
meas tran out4 find v(code_out4) at=1.9u
let code_in = (in0 gt 0.9) + 2*(in1 gt 0.9) + 4*(in2 gt 0.9) + 8*(in3 gt 0.9) + 16*(in4 gt 0.9)
let code_out = (out0 gt 0.9) + 2*(out1 gt 0.9) + 4*(out2 gt 0.9) + 8*(out3 gt 0.9) + 16*(out4 gt 0.9)
echo "code_in = $&code_in"
echo "code_out = $&code_out"
echo "done_rise = $&done_rise"
echo "timeout_end = $&timeout_end"
.endc
.end
