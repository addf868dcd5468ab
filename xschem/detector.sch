v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=DET}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=REF}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 140 0 0 {name=p9 lab=VSS}
T {DETECTOR} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=1 W=22 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=PEAK}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {22 um2 of gate for 0.7 mV sigma,
W/L 22 keeps Vov low for headroom
at ss_cold 1.62 V} 90 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=1 W=22 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=PEAK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {same as M1, the pair follows
the larger of OUTP and OUTN} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=PEAK}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=SINK}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=VSS}
T {W 4 at minimum L sits in triode
when on and leaves the sink saturated} 90 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 L=2 W=11 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 lab=SINK}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
T {W/L 5.5 against 4 of the VBN diode
gives near 100 uA from 22 um2 of gate} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -60 0 0 {name=R1 L=16.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=PEAK}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=DET}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l19 lab=VSS}
T {about 4.1 kohm with the MIM
sets tau near 4 ns; W 1.41 because
the kit draws and characterises
res_high_po at fixed widths} 510 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l20 lab=DET}
C {devices/lab_pin.sym} 420 130 0 1 {name=l21 lab=VSS}
T {about 1 pF keeps 2f0 ripple
under 1.2 mV at ff_hot} 510 80 0 0 0.2 0.2 {}
T {REPLICA} 860 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M5 L=1 W=22 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l24 lab=PEAKR}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l25 lab=VSS}
T {same as M1 so REF tracks DET
over corners} 990 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6 L=1 W=22 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 920 30 0 1 {name=l28 lab=PEAKR}
C {devices/lab_pin.sym} 920 0 0 1 {name=l29 lab=VSS}
T {second follower copies the
loading of the detector node} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 90 0 1 {name=l30 lab=PEAKR}
C {devices/lab_pin.sym} 880 120 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 920 150 0 1 {name=l32 lab=SINKR}
C {devices/lab_pin.sym} 920 120 0 1 {name=l33 lab=VSS}
T {same switch as M3} 990 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M8 L=2 W=11 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 190 0 1 {name=l34 lab=SINKR}
C {devices/lab_pin.sym} 880 220 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 920 250 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=VSS}
T {same sink as M4} 990 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 -60 0 0 {name=R2 L=16.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l38 lab=PEAKR}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l39 lab=REF}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l40 lab=VSS}
T {same filter as R1, so kickback
is common-mode at the comparator} 1410 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 100 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l41 lab=REF}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l42 lab=VSS}
T {same MIM as C1} 1410 80 0 0 0.2 0.2 {}
