// Ports of the joilc_core hard macro, for the chip's logic flow.
(* blackbox *)
module joilc_core (
    inout  wire OUTP,
    inout  wire OUTN,
    input  wire EN,
    input  wire BANK0,
    input  wire BANK1,
    input  wire BANK2,
    input  wire BANK3,
    input  wire CODE0,
    input  wire CODE1,
    input  wire CODE2,
    input  wire CODE3,
    input  wire CODE4,
    input  wire CLK,
    output wire DECISION,
    input  wire IREF,
    input  wire VREF,
    input  wire VTUNE,
    inout  wire VDD,
    inout  wire VSS
);
endmodule
