.subckt drivers CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 BANK0 BANK1 BANK2 BANK3 decision_raw
+ clkc decision enable sw0 sw1 sw2 sw3 sw4 b0 b1 b2 b3 VDD VSS

* CLOCK, DECISION AND ENABLE
xclock CLK VSS VSS VDD VDD clkc sky130_fd_sc_hd__inv_2
xdecision decision_raw VSS VSS VDD VDD decision sky130_fd_sc_hd__buf_2
xenable EN VSS VSS VDD VDD enable sky130_fd_sc_hd__buf_4

* UNIT SWITCH GATING
xswitch0 CODE0 enable VSS VSS VDD VDD sw0 sky130_fd_sc_hd__and2_2
xswitch1 CODE1 enable VSS VSS VDD VDD sw1 sky130_fd_sc_hd__and2_2
xswitch2 CODE2 enable VSS VSS VDD VDD sw2 sky130_fd_sc_hd__and2_2
xswitch3 CODE3 enable VSS VSS VDD VDD sw3 sky130_fd_sc_hd__and2_4
xswitch4 CODE4 enable VSS VSS VDD VDD sw4 sky130_fd_sc_hd__and2_4

* BANK BUFFERS
xbank0 BANK0 VSS VSS VDD VDD b0 sky130_fd_sc_hd__buf_2
xbank1 BANK1 VSS VSS VDD VDD b1 sky130_fd_sc_hd__buf_2
xbank2 BANK2 VSS VSS VDD VDD b2 sky130_fd_sc_hd__buf_2
xbank3 BANK3 VSS VSS VDD VDD b3 sky130_fd_sc_hd__buf_2
.ends
