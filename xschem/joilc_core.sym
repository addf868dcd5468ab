v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -130 -160 130 160 {fill=false}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 -150 -130 -130 -130 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -90 -130 -90 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 10 -130 10 {}
L 4 -150 30 -130 30 {}
L 4 -150 50 -130 50 {}
L 4 -150 70 -130 70 {}
L 4 130 60 150 60 {}
L 4 -150 90 -130 90 {}
L 4 -150 110 -130 110 {}
L 4 -150 130 -130 130 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUTP dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=OUTN dir=inout}
B 5 -152.5 -132.5 -147.5 -127.5 {name=EN dir=in}
B 5 -152.5 -112.5 -147.5 -107.5 {name=BANK0 dir=in}
B 5 -152.5 -92.5 -147.5 -87.5 {name=BANK1 dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=BANK2 dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=BANK3 dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=CODE0 dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=CODE1 dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=CODE2 dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=CODE3 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=CODE4 dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=CLK dir=in}
B 5 147.5 57.5 152.5 62.5 {name=DECISION dir=out}
B 5 -152.5 87.5 -147.5 92.5 {name=IREF dir=in}
B 5 -152.5 107.5 -147.5 112.5 {name=VREF dir=in}
B 5 -152.5 127.5 -147.5 132.5 {name=VTUNE dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {@symname} -50 -200 0 0 0.3 0.3 {}
T {@name} 135 -160 0 0 0.2 0.2 {}
T {OUTP} 125 -66 0 1 0.2 0.2 {}
T {OUTN} 125 -26 0 1 0.2 0.2 {}
T {EN} -125 -136 0 0 0.2 0.2 {}
T {BANK0} -125 -116 0 0 0.2 0.2 {}
T {BANK1} -125 -96 0 0 0.2 0.2 {}
T {BANK2} -125 -76 0 0 0.2 0.2 {}
T {BANK3} -125 -56 0 0 0.2 0.2 {}
T {CODE0} -125 -36 0 0 0.2 0.2 {}
T {CODE1} -125 -16 0 0 0.2 0.2 {}
T {CODE2} -125 4 0 0 0.2 0.2 {}
T {CODE3} -125 24 0 0 0.2 0.2 {}
T {CODE4} -125 44 0 0 0.2 0.2 {}
T {CLK} -125 64 0 0 0.2 0.2 {}
T {DECISION} 125 54 0 1 0.2 0.2 {}
T {IREF} -125 84 0 0 0.2 0.2 {}
T {VREF} -125 104 0 0 0.2 0.2 {}
T {VTUNE} -125 124 0 0 0.2 0.2 {}
T {VDD} -10 -155 0 0 0.2 0.2 {}
T {VSS} -10 143 0 0 0.2 0.2 {}
