.subckt tank_core OUTP OUTN B0 B1 B2 B3 IREF SW0 SW1 SW2 SW3 SW4 VTUNE VDD VSS

* LEAVES
xpair OUTP OUTN TAIL VSS pair
xtail TAIL IREF SW0 SW1 SW2 SW3 SW4 VSS tail_dac
xbank OUTP OUTN B0 B1 B2 B3 VDD VSS bank
xvaractor OUTP OUTN VTUNE VDD VSS varactor

* ESTIMATED WIRING
* Each leaf's own wiring comes from its extracted layout. The wiring between leaves stays an
* estimate until the core is assembled.
xwire_between OUTP OUTN TAIL IREF VSS wires_between
.ends

.subckt wires_between OUTP OUTN TAIL IREF VSS
* pair, bank and varactor to the inductor ports, and tail to pair
cp OUTP VSS 60f
cn OUTN VSS 60f
ct TAIL VSS 20f
ci IREF VSS 10f
.ends
