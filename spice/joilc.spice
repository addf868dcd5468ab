.subckt joilc OUTP OUTN EN BANK0 BANK1 BANK2 BANK3 IREF VREF VTUNE CLK RST_N TRIM
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4
+ DONE VDD VSS

* MACRO, LEADS AND INDUCTOR
* OUTP and OUTN are the macro's pins, where the inductor and the LO buffer land, and tankp and
* tankn the drawn cell's tank ports behind the straps.
xcore tankp tankn EN BANK0 BANK1 BANK2 BANK3 CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4
+ CLK decision IREF VREF VTUNE VDD VSS joilc_core
xleads OUTP OUTN tankp tankn VDD tap leads
xind OUTP OUTN tap ind_2n

* TRIM LOGIC
xlogic CLK RST_N TRIM decision CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_OUT0 CODE_OUT1 CODE_OUT2 CODE_OUT3 CODE_OUT4 DONE VDD VSS joilc_logic
.ends
