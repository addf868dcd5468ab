v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL CURRENT DAC} -700 -660 0 0 0.4 0.4 {}
T {31 units of 100 uA, 3.1 mA full scale} -700 -600 0 0 0.25 0.25 {}
T {REFERENCE} -300 -50 0 0 0.3 0.3 {}
T {W 2 L 0.5 takes the
50 uA from the bench
at about 0.95 V} 50 150 0 0 0.2 0.2 {}
T {About 1 pF holds the
mirror gate against switch
edges coupled through Cgd} -380 150 0 0 0.2 0.2 {}
T {SWITCHES} 300 -340 0 0 0.3 0.3 {}
T {W 2 a unit at L 0.15 drops about 80 mV at 100 uA
with TAIL at 0.6 V, so the mirror keeps 0.5 V
and stays saturated} 300 -300 0 0 0.2 0.2 {}
T {MIRRORS} 300 220 0 0 0.3 0.3 {}
T {W 4 a unit is twice the diode, so a unit carries 100 uA.
L 0.5 for matching and output resistance.} 300 260 0 0 0.2 0.2 {}
T {GROUP 0} 380 -230 0 0 0.3 0.3 {}
T {one unit cell} 450 -130 0 0 0.2 0.2 {}
T {one unit cell} 450 70 0 0 0.2 0.2 {}
T {GROUP 1} 880 -230 0 0 0.3 0.3 {}
T {2 units, drawn as 2
unit cells in common centroid} 950 -130 0 0 0.2 0.2 {}
T {2 units, drawn as 2
unit cells in common centroid} 950 70 0 0 0.2 0.2 {}
T {GROUP 2} 1380 -230 0 0 0.3 0.3 {}
T {4 units, drawn as 4
unit cells in common centroid} 1450 -130 0 0 0.2 0.2 {}
T {4 units, drawn as 4
unit cells in common centroid} 1450 70 0 0 0.2 0.2 {}
T {GROUP 3} 1880 -230 0 0 0.3 0.3 {}
T {8 units, drawn as 8
unit cells in common centroid} 1950 -130 0 0 0.2 0.2 {}
T {8 units, drawn as 8
unit cells in common centroid} 1950 70 0 0 0.2 0.2 {}
T {GROUP 4} 2380 -230 0 0 0.3 0.3 {}
T {16 units, drawn as 16
unit cells in common centroid} 2450 -130 0 0 0.2 0.2 {}
T {16 units, drawn as 16
unit cells in common centroid} 2450 70 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -500 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -700 -470 0 0 {name=p2 lab=IREF}
C {devices/iopin.sym} -700 -440 0 0 {name=p3 lab=SW0}
C {devices/iopin.sym} -700 -410 0 0 {name=p4 lab=SW1}
C {devices/iopin.sym} -700 -380 0 0 {name=p5 lab=SW2}
C {devices/iopin.sym} -700 -350 0 0 {name=p6 lab=SW3}
C {devices/iopin.sym} -700 -320 0 0 {name=p7 lab=SW4}
C {devices/iopin.sym} -700 -290 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MREF L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} -200 130 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MSW0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l8 lab=MIRROR0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=SW0}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MMIR0 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 lab=MIRROR0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l13 lab=IREF}
C {devices/lab_pin.sym} 420 100 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MSW1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l16 lab=MIRROR1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l17 lab=SW1}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MMIR1 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 0 {name=l19 lab=MIRROR1}
C {devices/lab_pin.sym} 920 130 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l21 lab=IREF}
C {devices/lab_pin.sym} 920 100 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MSW2 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l24 lab=MIRROR2}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l25 lab=SW2}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MMIR2 L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l27 lab=MIRROR2}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l29 lab=IREF}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MSW3 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l32 lab=MIRROR3}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l33 lab=SW3}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MMIR3 L=0.5 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l35 lab=MIRROR3}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l37 lab=IREF}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MSW4 L=0.15 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l40 lab=MIRROR4}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l41 lab=SW4}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MMIR4 L=0.5 W=64 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l43 lab=MIRROR4}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l46 lab=VSS}
