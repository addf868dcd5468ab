.subckt lo_load IN VSS
* LO BUFFER INPUT
* two nfet_01v8 gates and 20 fF of wire a side, as the plan loads OUTP and OUTN
xm1 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xm2 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cw IN VSS 20f
.ends
