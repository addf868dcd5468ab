v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -120 -160 0 0 0.4 0.4 {}
T {W 80 sets gm/ID near 11 at 1.2 mA a side,
so the trimmed swing gives m near 2} -120 90 0 0 0.25 0.25 {}
T {L 0.15 keeps Cgs and Cgd small
against 4.3 pF of tank a side} -120 150 0 0 0.25 0.25 {}
T {16 fingers of 5 um for gate resistance} 140 90 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -100 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -100 -70 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -100 -40 0 0 {name=p3 lab=TAIL}
C {devices/iopin.sym} -100 -10 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
