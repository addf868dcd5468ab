v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHED CAPACITOR BANK} -1000 -860 0 0 0.4 0.4 {}
T {Bit k switches 2^k units, so a high code
lowers the frequency by about 26 MHz a unit} -1000 -800 0 0 0.25 0.25 {}
T {UNIT CAPS} -800 -470 0 0 0.3 0.3 {}
T {6.6 x 6.6 um is 91 fF a side and
46 fF differential in series,
about 26 MHz a unit near 2.4 GHz} -800 -420 0 0 0.25 0.25 {}
T {SWITCHES} -800 -220 0 0 0.3 0.3 {}
T {12 um a unit is about 75 ohm on against
1.4 kohm of unit reactance at 2.4 GHz,
so a switched unit keeps a Q near 19,
twice the inductor's. Fingers of 6 um
keep the gate resistance low.} -800 -170 0 0 0.25 0.25 {}
T {PULL-UPS} -800 30 0 0 0.3 0.3 {}
T {Long weak pfets hold both plates at VDD
when a bit is off, which reverse-biases
the switch junctions and cuts their
capacitance. L 1 keeps their loss small.} -800 80 0 0 0.25 0.25 {}
T {PULL-DOWNS} -800 280 0 0 0.3 0.3 {}
T {Minimum nfets hold the switch's source
and drain at 0 V when a bit is on,
so it sees the full 1.8 V of gate drive} -800 330 0 0 0.25 0.25 {}
T {BIT 0} 300 -560 0 0 0.3 0.3 {}
T {1 unit} 330 -420 0 0 0.2 0.2 {}
T {1 unit} 680 -420 0 0 0.2 0.2 {}
T {1 x 12 um,
2 fingers of 6 um} 500 -170 0 0 0.2 0.2 {}
T {weak pull-up} 350 80 0 0 0.2 0.2 {}
T {weak pull-up} 700 80 0 0 0.2 0.2 {}
T {minimum,
DC only} 350 330 0 0 0.2 0.2 {}
T {minimum,
DC only} 700 330 0 0 0.2 0.2 {}
T {BIT 1} 1100 -560 0 0 0.3 0.3 {}
T {2 units} 1130 -420 0 0 0.2 0.2 {}
T {2 units} 1480 -420 0 0 0.2 0.2 {}
T {2 x 12 um,
4 fingers of 6 um} 1300 -170 0 0 0.2 0.2 {}
T {weak pull-up} 1150 80 0 0 0.2 0.2 {}
T {weak pull-up} 1500 80 0 0 0.2 0.2 {}
T {minimum,
DC only} 1150 330 0 0 0.2 0.2 {}
T {minimum,
DC only} 1500 330 0 0 0.2 0.2 {}
T {BIT 2} 1900 -560 0 0 0.3 0.3 {}
T {4 units} 1930 -420 0 0 0.2 0.2 {}
T {4 units} 2280 -420 0 0 0.2 0.2 {}
T {4 x 12 um,
8 fingers of 6 um} 2100 -170 0 0 0.2 0.2 {}
T {weak pull-up} 1950 80 0 0 0.2 0.2 {}
T {weak pull-up} 2300 80 0 0 0.2 0.2 {}
T {minimum,
DC only} 1950 330 0 0 0.2 0.2 {}
T {minimum,
DC only} 2300 330 0 0 0.2 0.2 {}
T {BIT 3} 2700 -560 0 0 0.3 0.3 {}
T {8 units} 2730 -420 0 0 0.2 0.2 {}
T {8 units} 3080 -420 0 0 0.2 0.2 {}
T {8 x 12 um,
16 fingers of 6 um} 2900 -170 0 0 0.2 0.2 {}
T {weak pull-up} 2750 80 0 0 0.2 0.2 {}
T {weak pull-up} 3100 80 0 0 0.2 0.2 {}
T {minimum,
DC only} 2750 330 0 0 0.2 0.2 {}
T {minimum,
DC only} 3100 330 0 0 0.2 0.2 {}
T {FIXED CAPS} 3600 -560 0 0 0.3 0.3 {}
T {4 units of 17.25 x 17.25 um, 2.4 pF a side. The layout
generator stops at 30 um, so the fixed cap is split in
2 x 2 units. 19.1 um centred the band on the extracted
core before the varactor, and the varactor's mean 370 fF
a side across VTUNE at tt came off it at 17.85 um. The
drawn varactor's coupling and straps add about 100 fF
a side more, which 17.5 um gave up, and the assembled
macro's straps about 65 fF more, which 17.25 um gives
up. 19.1 um in turn
came from 19.75 um, because Magic counts each MIM's
plate-to-plate capacitance a second time (about 35 fF
a 19.75 um unit). Units of 6.6 um would add about
240 fF of edge at cap high.} 3630 -330 0 0 0.25 0.25 {}
T {Top plates face the tank so the bottom
plate's parasitic sits on the switch node
or on VSS, never straight on OUTP or OUTN} 3600 0 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1000 -700 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -1000 -670 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -1000 -640 0 0 {name=p3 lab=B0}
C {devices/iopin.sym} -1000 -610 0 0 {name=p4 lab=B1}
C {devices/iopin.sym} -1000 -580 0 0 {name=p5 lab=B2}
C {devices/iopin.sym} -1000 -550 0 0 {name=p6 lab=B3}
C {devices/iopin.sym} -1000 -520 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1000 -490 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CP0 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l2 lab=AP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -400 0 0 {name=CN0 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -430 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} 650 -370 0 0 {name=l4 lab=AN0}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=MS0 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l5 lab=AP0}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l6 lab=AN0}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l7 lab=B0}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MUP0 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 130 0 0 {name=l10 lab=AP0}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 lab=B0}
C {devices/lab_pin.sym} 320 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 100 0 0 {name=MUN0 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 670 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 670 130 0 0 {name=l14 lab=AN0}
C {devices/lab_pin.sym} 630 100 0 0 {name=l15 lab=B0}
C {devices/lab_pin.sym} 670 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MDP0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 320 0 0 {name=l17 lab=AP0}
C {devices/lab_pin.sym} 320 380 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 280 350 0 0 {name=l19 lab=B0}
C {devices/lab_pin.sym} 320 350 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 350 0 0 {name=MDN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 670 320 0 0 {name=l21 lab=AN0}
C {devices/lab_pin.sym} 670 380 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 630 350 0 0 {name=l23 lab=B0}
C {devices/lab_pin.sym} 670 350 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=CP1 model=cap_mim_m3_1 W=6.6 L=6.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l26 lab=AP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -400 0 0 {name=CN1 model=cap_mim_m3_1 W=6.6 L=6.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -430 0 0 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 1450 -370 0 0 {name=l28 lab=AN1}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -150 0 0 {name=MS1 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -180 0 0 {name=l29 lab=AP1}
C {devices/lab_pin.sym} 1270 -120 0 0 {name=l30 lab=AN1}
C {devices/lab_pin.sym} 1230 -150 0 0 {name=l31 lab=B1}
C {devices/lab_pin.sym} 1270 -150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MUP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l34 lab=AP1}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l35 lab=B1}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=MUN1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1470 70 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1470 130 0 0 {name=l38 lab=AN1}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l39 lab=B1}
C {devices/lab_pin.sym} 1470 100 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MDP1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l41 lab=AP1}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l43 lab=B1}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 350 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1470 320 0 0 {name=l45 lab=AN1}
C {devices/lab_pin.sym} 1470 380 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1430 350 0 0 {name=l47 lab=B1}
C {devices/lab_pin.sym} 1470 350 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=CP2 model=cap_mim_m3_1 W=6.6 L=6.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l50 lab=AP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -400 0 0 {name=CN2 model=cap_mim_m3_1 W=6.6 L=6.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -430 0 0 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 2250 -370 0 0 {name=l52 lab=AN2}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -150 0 0 {name=MS2 L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2070 -180 0 0 {name=l53 lab=AP2}
C {devices/lab_pin.sym} 2070 -120 0 0 {name=l54 lab=AN2}
C {devices/lab_pin.sym} 2030 -150 0 0 {name=l55 lab=B2}
C {devices/lab_pin.sym} 2070 -150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MUP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l58 lab=AP2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l59 lab=B2}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2250 100 0 0 {name=MUN2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 70 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2270 130 0 0 {name=l62 lab=AN2}
C {devices/lab_pin.sym} 2230 100 0 0 {name=l63 lab=B2}
C {devices/lab_pin.sym} 2270 100 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MDP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l65 lab=AP2}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l67 lab=B2}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 350 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2270 320 0 0 {name=l69 lab=AN2}
C {devices/lab_pin.sym} 2270 380 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2230 350 0 0 {name=l71 lab=B2}
C {devices/lab_pin.sym} 2270 350 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=CP3 model=cap_mim_m3_1 W=6.6 L=6.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -430 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 2700 -370 0 0 {name=l74 lab=AP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 -400 0 0 {name=CN3 model=cap_mim_m3_1 W=6.6 L=6.6 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3050 -430 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 3050 -370 0 0 {name=l76 lab=AN3}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -150 0 0 {name=MS3 L=0.15 W=96 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2870 -180 0 0 {name=l77 lab=AP3}
C {devices/lab_pin.sym} 2870 -120 0 0 {name=l78 lab=AN3}
C {devices/lab_pin.sym} 2830 -150 0 0 {name=l79 lab=B3}
C {devices/lab_pin.sym} 2870 -150 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MUP3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l82 lab=AP3}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l83 lab=B3}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3050 100 0 0 {name=MUN3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3070 70 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 3070 130 0 0 {name=l86 lab=AN3}
C {devices/lab_pin.sym} 3030 100 0 0 {name=l87 lab=B3}
C {devices/lab_pin.sym} 3070 100 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 350 0 0 {name=MDP3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l89 lab=AP3}
C {devices/lab_pin.sym} 2720 380 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l91 lab=B3}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3050 350 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3070 320 0 0 {name=l93 lab=AN3}
C {devices/lab_pin.sym} 3070 380 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3030 350 0 0 {name=l95 lab=B3}
C {devices/lab_pin.sym} 3070 350 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -400 0 0 {name=CFP model=cap_mim_m3_1 W=17.25 L=17.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -400 0 0 {name=CFN model=cap_mim_m3_1 W=17.25 L=17.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3950 -430 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 3950 -370 0 0 {name=l100 lab=VSS}
