v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FINE TUNING VARACTOR} -120 -260 0 0 0.4 0.4 {}
T {VARACTORS} 0 -160 0 0 0.3 0.3 {}
T {Two halves a side, each 43 fingers of 5 x 0.18 um, give
about 215 fF of swing a side at the tank at tt and 180 fF
at the slow corner with low MIM capacitance.
Short fingers keep Q near 20 or above.} 80 150 0 0 0.2 0.2 {}
T {The halves' gates sit 0.5 V apart, so their C-V steps
overlap into one wider step. The kit's C-V moves about
0.2 V along VTUNE from ss to ff, and one step left the
trim point at 0.24 to 0.65 of a band's fine range. The
wider step keeps it near the middle at every corner.} 80 260 0 0 0.2 0.2 {}
T {The kit symbol also writes m=VM, which ngspice
multiplies with vm, so the instances write vm alone} 80 380 0 0 0.2 0.2 {}
T {N-well on VTUNE, away from the tank} 80 450 0 0 0.2 0.2 {}
T {COUPLING CAPS} 900 -160 0 0 0.3 0.3 {}
T {18.3 x 18.3 um, about 0.68 pF, pass half of each
half's own swing to the tank and 0.64 to 0.82 of the
tank's swing to its gate} 980 150 0 0 0.2 0.2 {}
T {Bottom plate (c1) on the tank, so its
parasitic to the substrate adds fixed tank
capacitance and never sits on a gate} 980 230 0 0 0.2 0.2 {}
T {GATE BIAS} 1800 -160 0 0 0.3 0.3 {}
T {About 20 kohm. With about 1 pF on a gate the pole
sits near 8 MHz, above a PLL's loop bandwidth, and it
loads the gate with a Q above 400 at 2.44 GHz.
Every resistor here is W 0.69 because the kit
characterises res_high_po at fixed widths} 1880 150 0 0 0.2 0.2 {}
T {20.5 kohm} 1900 -10 0 0 0.2 0.2 {}
T {20.5 kohm} 2100 -10 0 0 0.2 0.2 {}
T {20.5 kohm} 2300 -10 0 0 0.2 0.2 {}
T {20.5 kohm} 2500 -10 0 0 0.2 0.2 {}
T {BIAS DIVIDER} 1800 360 0 0 0.3 0.3 {}
T {About 205 kohm draws 9 uA. The taps at 0.50 and 0.77
of VDD put the two halves' steps 0.25 V either side of
the middle of VTUNE = 0.3 V to VDD - 0.3 V, and follow
VDD as the span does} 1880 560 0 0 0.2 0.2 {}
T {46.5 kohm,
drawn 4 x 24.41} 1900 420 0 0 0.2 0.2 {}
T {57.1 kohm,
drawn 5 x 24.01} 2100 420 0 0 0.2 0.2 {}
T {101.6 kohm,
drawn 7 x 30.65} 2300 420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -200 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -100 -170 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -100 -140 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -100 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_var_hvt.sym} 80 0 0 0 {name=CVP_LOW model=cap_var_hvt W=5 L=0.18 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l1 lab=GATEP_LOW}
C {devices/lab_pin.sym} 80 30 0 1 {name=l2 lab=VTUNE}
C {devices/lab_pin.sym} 40 20 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_var_hvt.sym} 280 0 0 0 {name=CVP_HIGH model=cap_var_hvt W=5 L=0.18 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l4 lab=GATEP_HIGH}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=VTUNE}
C {devices/lab_pin.sym} 240 20 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_var_hvt.sym} 480 0 0 0 {name=CVN_LOW model=cap_var_hvt W=5 L=0.18 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 lab=GATEN_LOW}
C {devices/lab_pin.sym} 480 30 0 1 {name=l8 lab=VTUNE}
C {devices/lab_pin.sym} 440 20 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_var_hvt.sym} 680 0 0 0 {name=CVN_HIGH model=cap_var_hvt W=5 L=0.18 VM=43 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l10 lab=GATEN_HIGH}
C {devices/lab_pin.sym} 680 30 0 1 {name=l11 lab=VTUNE}
C {devices/lab_pin.sym} 640 20 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=CCP_LOW model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=GATEP_LOW}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=CCP_HIGH model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l15 lab=GATEP_HIGH}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l16 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=CCN_LOW model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=GATEN_LOW}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 0 0 0 {name=CCN_HIGH model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l19 lab=GATEN_HIGH}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l20 lab=OUTN}
C {sky130_fd_pr/res_high_po_0p69.sym} 1880 0 0 0 {name=RBP_LOW L=42.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l21 lab=GATEP_LOW}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l22 lab=BIAS_LOW}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 0 0 0 {name=RBP_HIGH L=42.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l24 lab=GATEP_HIGH}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l25 lab=BIAS_HIGH}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 0 0 0 {name=RBN_LOW L=42.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l27 lab=GATEN_LOW}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l28 lab=BIAS_LOW}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 0 0 0 {name=RBN_HIGH L=42.45 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=l30 lab=GATEN_HIGH}
C {devices/lab_pin.sym} 2480 30 0 1 {name=l31 lab=BIAS_HIGH}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1880 430 0 0 {name=RTOP L=97.64 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 400 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1880 460 0 1 {name=l34 lab=BIAS_HIGH}
C {devices/lab_pin.sym} 1860 430 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 430 0 0 {name=RMIDDLE L=120.05 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 400 0 1 {name=l36 lab=BIAS_HIGH}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l37 lab=BIAS_LOW}
C {devices/lab_pin.sym} 2060 430 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 430 0 0 {name=RBOTTOM L=214.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 400 0 1 {name=l39 lab=BIAS_LOW}
C {devices/lab_pin.sym} 2280 460 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2260 430 0 0 {name=l41 lab=VSS}
