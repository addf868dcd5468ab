.subckt joilc_core OUTP OUTN EN BANK0 BANK1 BANK2 BANK3 CODE0 CODE1 CODE2 CODE3 CODE4 CLK DECISION IREF VREF VTUNE VDD VSS

* TANK
xpair OUTP OUTN TAIL VSS pair
xtail TAIL IREF sw0 sw1 sw2 sw3 sw4 VSS tail_dac
xbank OUTP OUTN b0 b1 b2 b3 VDD VSS bank
xvaractor OUTP OUTN VTUNE VDD VSS varactor

* AMPLITUDE DETECTOR
* IREF is the mirror gate of the tail DAC, so the detector sinks mirror the same reference.
xdetector OUTP OUTN VREF IREF enable det ref VDD VSS detector
xcomparator det ref clkc decision_raw VDD VSS comparator

* DRIVERS
xclock CLK VSS VSS VDD VDD clkc sky130_fd_sc_hd__inv_2
xdecision decision_raw VSS VSS VDD VDD DECISION sky130_fd_sc_hd__buf_2
xenable EN VSS VSS VDD VDD enable sky130_fd_sc_hd__buf_4
xbank0 BANK0 VSS VSS VDD VDD b0 sky130_fd_sc_hd__buf_2
xbank1 BANK1 VSS VSS VDD VDD b1 sky130_fd_sc_hd__buf_2
xbank2 BANK2 VSS VSS VDD VDD b2 sky130_fd_sc_hd__buf_2
xbank3 BANK3 VSS VSS VDD VDD b3 sky130_fd_sc_hd__buf_2

* UNIT SWITCH GATING
* EN gates the unit switches and leaves the mirror gate biased, so the tail returns within the switch edge.
xswitch0 CODE0 enable VSS VSS VDD VDD sw0 sky130_fd_sc_hd__and2_2
xswitch1 CODE1 enable VSS VSS VDD VDD sw1 sky130_fd_sc_hd__and2_2
xswitch2 CODE2 enable VSS VSS VDD VDD sw2 sky130_fd_sc_hd__and2_2
xswitch3 CODE3 enable VSS VSS VDD VDD sw3 sky130_fd_sc_hd__and2_4
xswitch4 CODE4 enable VSS VSS VDD VDD sw4 sky130_fd_sc_hd__and2_4
.ends
