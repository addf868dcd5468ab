// Successive-approximation trim of the tail code, with the programmed code passed through while idle.
`timescale 1ns / 1ps

module joilc_trim (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       trim,      // high runs the search
    input  logic       decision,  // high when the amplitude is above target
    input  logic [4:0] code_in,   // programmed tail code
    output logic [4:0] code_out,  // tail code in use
    output logic       done
);

    logic [4:0] trial;  // one-hot bit under test, zero when no search runs

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_out <= 5'b00000;
            trial    <= 5'b00000;
            done     <= 1'b0;
        end else if (!trim) begin
            code_out <= code_in;
            trial    <= 5'b00000;
            done     <= 1'b0;
        end else if (trial != 5'b00000) begin
            code_out <= (decision ? code_out & ~trial : code_out) | (trial >> 1);
            trial    <= trial >> 1;
            done     <= trial[0];
        end else if (!done) begin
            code_out <= 5'b10000;
            trial    <= 5'b10000;
        end
    end

endmodule
