v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=CLKC}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 50 0 0 {name=p6 lab=VSS}
T {STRONGARM LATCH} -60 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -380 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l2 lab=CLKC}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l3 lab=SET_N}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l4 lab=VDD}
T {precharge while CLKC is low,
minimum size is enough at 5 MHz} -110 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l6 lab=RESET_N}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l7 lab=SET_N}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l8 lab=VDD}
T {L 0.5 nearly halves the latch
mismatch against minimum length} 90 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l10 lab=SET_N}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l11 lab=RESET_N}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l12 lab=VDD}
T {same as M5} 590 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l14 lab=CLKC}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l15 lab=RESET_N}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l16 lab=VDD}
T {same as M7} 790 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l17 lab=SET_N}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l18 lab=RESET_N}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l19 lab=DRAINP}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l20 lab=VSS}
T {W 8, L 0.5: four times the area of W 2, L 0.5.
The latch still gave 0.89 mV of the 1.37 mV sigma at ff_hot
with the W 22 pair, so the pair and tail changed too.
Decides within 4.8 ns at ss_cold drawn,
inside half the trim bench's 15 ns low phase} 90 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l21 lab=RESET_N}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l22 lab=SET_N}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l23 lab=DRAINN}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l24 lab=VSS}
T {same as M3} 590 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l26 lab=CLKC}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l27 lab=DRAINP}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l28 lab=VDD}
T {precharges the input drains so
no charge is left from the last decision} -110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l30 lab=CLKC}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l31 lab=DRAINN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l32 lab=VDD}
T {same as M9} 790 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M1 L=2 W=44 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l33 lab=DRAINP}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 20 10 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l36 lab=VSS}
T {88 um2 of gate, 0.36 mV of Vth sigma a device, and the gm
that cuts the latch's share of the offset.
Each gate loads DET or REF with about twice the W 22 pair's
70 fF while precharging and 330 fF deciding.
The input common mode is near VDD minus one Vgs} 90 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M2 L=2 W=44 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l37 lab=DRAINN}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 520 10 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l40 lab=VSS}
T {same as M1} 590 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 70 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 230 100 0 0 {name=l42 lab=CLKC}
C {devices/lab_pin.sym} 270 130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 270 100 0 1 {name=l44 lab=VSS}
T {W 2 holds the current down, so the pair runs
at a higher gm/Id, most at ff_hot, where the
W 4 tail left 0.96 mV of sigma on the schematic} 340 80 0 0 0.2 0.2 {}
T {SR LATCH AND OUTPUT} 1100 -460 0 0 0.4 0.4 {}
T {StrongARM outputs drive the bottom of each NAND stack,
whose gate charge does not depend on the held state,
so the latch loads both sides alike} 1100 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l46 lab=SET_N}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l47 lab=STATE}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l48 lab=VDD}
T {minimum NAND, logic load only} 1190 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l50 lab=STATE_N}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l51 lab=STATE}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l52 lab=VDD}
T {minimum, logic load only} 1490 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -240 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l53 lab=STATE}
C {devices/lab_pin.sym} 1230 -240 0 0 {name=l54 lab=STATE_N}
C {devices/lab_pin.sym} 1270 -210 0 1 {name=l55 lab=STACKS}
C {devices/lab_pin.sym} 1270 -240 0 1 {name=l56 lab=VSS}
T {minimum, logic load only} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -190 0 1 {name=l57 lab=STACKS}
C {devices/lab_pin.sym} 1230 -160 0 0 {name=l58 lab=SET_N}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1270 -160 0 1 {name=l60 lab=VSS}
T {minimum, logic load only} 1340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l62 lab=RESET_N}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l63 lab=STATE_N}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l64 lab=VDD}
T {same NAND as M12 to M15} 1890 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -380 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l66 lab=STATE}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l67 lab=STATE_N}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l68 lab=VDD}
T {minimum, logic load only} 2190 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -240 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1970 -270 0 1 {name=l69 lab=STATE_N}
C {devices/lab_pin.sym} 1930 -240 0 0 {name=l70 lab=STATE}
C {devices/lab_pin.sym} 1970 -210 0 1 {name=l71 lab=STACKR}
C {devices/lab_pin.sym} 1970 -240 0 1 {name=l72 lab=VSS}
T {minimum, logic load only} 2040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -160 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1970 -190 0 1 {name=l73 lab=STACKR}
C {devices/lab_pin.sym} 1930 -160 0 0 {name=l74 lab=RESET_N}
C {devices/lab_pin.sym} 1970 -130 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1970 -160 0 1 {name=l76 lab=VSS}
T {minimum, logic load only} 2040 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -20 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l78 lab=STATE_N}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l80 lab=VDD}
T {output inverter, OUT high
when INP is above INN} 2490 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l82 lab=STATE_N}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l84 lab=VSS}
T {half the width of M20
for a centred threshold} 2490 60 0 0 0.2 0.2 {}
