.subckt joilc_core OUTP OUTN B0 B1 B2 B3 IREF SW0 SW1 SW2 SW3 SW4 VTUNE VDD VSS

* LEAVES
xpair OUTP OUTN TAIL VSS pair
xtail TAIL IREF SW0 SW1 SW2 SW3 SW4 VSS tail_dac
xbank OUTP OUTN B0 B1 B2 B3 VDD VSS bank
xvaractor OUTP OUTN VTUNE VDD VSS varactor

* ESTIMATED WIRING
* Each drawn leaf's own wiring comes from its extracted layout. The wiring between leaves
* and the varactor's own stay estimates until they are drawn.
xwire_between OUTP OUTN TAIL IREF VSS wires_between
xwire_varactor OUTP OUTN VTUNE VSS wires_varactor
.ends

.subckt wires_between OUTP OUTN TAIL IREF VSS
* pair to bank to inductor ports, and tail to pair
cp OUTP VSS 50f
cn OUTN VSS 50f
ct TAIL VSS 20f
ci IREF VSS 10f
.ends

.subckt wires_varactor OUTP OUTN VTUNE VSS
* straps from the tank ports to the coupling caps
cp OUTP VSS 15f
cn OUTN VSS 15f
* VTUNE from its pin to both n-wells
ct VTUNE VSS 20f
.ends
