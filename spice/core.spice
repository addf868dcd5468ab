.subckt joilc_core OUTP OUTN B0 B1 B2 B3 IREF SW0 SW1 SW2 SW3 SW4 VDD VSS

* LEAVES
xpair OUTP OUTN TAIL VSS pair
xtail TAIL IREF SW0 SW1 SW2 SW3 SW4 VSS tail_dac
xbank OUTP OUTN B0 B1 B2 B3 VDD VSS bank

* ESTIMATED WIRING
* Each leaf's own wiring comes from its extracted layout. The wiring between leaves stays an estimate.
xwire_between OUTP OUTN TAIL IREF VSS wires_between
.ends

.subckt wires_between OUTP OUTN TAIL IREF VSS
* pair to bank to inductor ports, and tail to pair
cp OUTP VSS 50f
cn OUTN VSS 50f
ct TAIL VSS 20f
ci IREF VSS 10f
.ends
