.subckt joilc_tester DONE CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 CLK RST_N TRIM EN
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 BANK0 BANK1 BANK2 BANK3 TIMEOUT VDD VSS

* INPUT BRIDGES
aadc [%vd(DONE VSS) %vd(CODE_OUT4 VSS) %vd(CODE_OUT3 VSS) %vd(CODE_OUT2 VSS) %vd(CODE_OUT1 VSS)
+ %vd(CODE_OUT0 VSS)] [done_d out4_d out3_d out2_d out1_d out0_d] joilc_tester_adc
.model joilc_tester_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* TESTER PROGRAM
* One ngspice run holds one Icarus simulation only, and the logic has it, so the tester is
* built by vlnggen from benches/tester.sv and its settings are compiled in with -G.
* Each d_cosim instance in a run needs its own irreversible value. The logic keeps the default 1.
* The library is named with ./ because dlopen looks for a bare name on the library path only.
atester [done_d out4_d out3_d out2_d out1_d out0_d]
+ [clk_d rst_n_d trim_d en_d in4_d in3_d in2_d in1_d in0_d bank3_d bank2_d bank1_d bank0_d
+ timeout_d] joilc_tester_program
.model joilc_tester_program d_cosim simulation="./tester.so" delay=10p irreversible=2

* OUTPUT BRIDGES
adac [clk_d rst_n_d trim_d en_d in0_d in1_d in2_d in3_d in4_d bank0_d bank1_d bank2_d bank3_d
+ timeout_d]
+ [%vd(clk_a VSS) %vd(rst_n_a VSS) %vd(trim_a VSS) %vd(en_a VSS) %vd(in0_a VSS) %vd(in1_a VSS)
+ %vd(in2_a VSS) %vd(in3_a VSS) %vd(in4_a VSS) %vd(bank0_a VSS) %vd(bank1_a VSS)
+ %vd(bank2_a VSS) %vd(bank3_a VSS) %vd(timeout_a VSS)] joilc_tester_dac
.model joilc_tester_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* SOURCE IMPEDANCE
rclk clk_a CLK 100
rrst_n rst_n_a RST_N 100
rtrim trim_a TRIM 100
ren en_a EN 100
rin0 in0_a CODE_IN0 100
rin1 in1_a CODE_IN1 100
rin2 in2_a CODE_IN2 100
rin3 in3_a CODE_IN3 100
rin4 in4_a CODE_IN4 100
rbank0 bank0_a BANK0 100
rbank1 bank1_a BANK1 100
rbank2 bank2_a BANK2 100
rbank3 bank3_a BANK3 100
rtimeout timeout_a TIMEOUT 100
.ends
