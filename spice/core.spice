.subckt joilc_core OUTP OUTN B0 B1 B2 B3 IREF SW0 SW1 SW2 SW3 SW4 VDD VSS

* LEAVES
xpair OUTP OUTN TAIL VSS pair
xtail TAIL IREF SW0 SW1 SW2 SW3 SW4 VSS tail_dac
xbank OUTP OUTN B0 B1 B2 B3 VDD VSS bank

* ESTIMATED WIRING
* A leaf's own wiring goes once its layout is extracted. The wiring between leaves stays.
xwire_pair OUTP OUTN TAIL VSS wires_pair
xwire_tail TAIL IREF VSS wires_tail_dac
xwire_bank OUTP OUTN VSS wires_bank
xwire_between OUTP OUTN TAIL IREF VSS wires_between
.ends

.subckt wires_pair OUTP OUTN TAIL VSS
* drain straps of 16 fingers and the cross-coupled gate loop
cp OUTP VSS 25f
cn OUTN VSS 25f
ct TAIL VSS 15f
.ends

.subckt wires_tail_dac TAIL IREF VSS
* common-centroid routing of 31 unit cells
ct TAIL VSS 40f
ci IREF VSS 30f
.ends

.subckt wires_bank OUTP OUTN VSS
* top-plate bus over 15 units and the fixed MIM
cp OUTP VSS 60f
cn OUTN VSS 60f
.ends

.subckt wires_between OUTP OUTN TAIL IREF VSS
* pair to bank to inductor ports, and tail to pair
cp OUTP VSS 50f
cn OUTN VSS 50f
ct TAIL VSS 20f
ci IREF VSS 10f
.ends
