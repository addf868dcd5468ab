`timescale 1ns / 1ps

// The d_cosim bridge built by vlnggen reorders the ports of its top module, so the pins reach
// ngspice as one input vector and one output vector, each in the order of the subcircuit's pins.
module tester #(
    parameter real PERIOD = 200.0,  // trim clock period in ns
    parameter real HIGH = 100.0,    // clock high time in ns, the clock rises at PERIOD - HIGH
    parameter real EN_TIME = 100.0, // EN rises with CODE_IN at 11000
    parameter real SETTLE = 300.0,  // from EN to the earliest TRIM
    parameter real EN_LOW = 60.0,   // EN low time after the search
    parameter int RESET_CYCLES = 2, // RST_N low from time zero
    parameter int MAX_CYCLES = 20,  // clock cycles to wait for DONE
    parameter int BANK = 0          // held on BANK from time zero
) (
    input  logic [5:0]  pins_in,   // done, code_out[4:0]
    output logic [13:0] pins_out   // clk, rst_n, trim, en, code_in[4:0], bank[3:0], timeout
);

    logic       done;
    logic [4:0] code_out;
    logic       clk;
    logic       rst_n;
    logic       trim;
    logic       en;
    logic [4:0] code_in;
    logic [3:0] bank;
    logic       timeout;  // done never came
    logic [4:0] result;

    assign {done, code_out} = pins_in;
    assign pins_out = {clk, rst_n, trim, en, code_in, bank, timeout};
    assign bank = 4'(BANK);

    // CLOCK
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD - HIGH) clk = 1'b1;
            #(HIGH) clk = 1'b0;
        end
    end

    // PRODUCTION SEQUENCE
    // Reset and trim steps are launched on falling edges of the clock from one process,
    // so each settles before the rising edge that samples it.
    initial begin
        rst_n = 1'b0;
        trim = 1'b0;
        en = 1'b0;
        code_in = 5'b11000;
        timeout = 1'b0;
        fork
            #(EN_TIME) en = 1'b1;
        join_none

        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        while ($realtime < EN_TIME + SETTLE) @(negedge clk);
        code_in = 5'b10000;
        trim = 1'b1;

        // wait for done
        for (int i = 0; i < MAX_CYCLES && !done; i++) @(negedge clk);

        if (done) begin
            result = code_out;
            code_in = result;
            $display("tester: search returned %b at %0.1f ns", result, $realtime);
            $fflush;
        end else begin
            timeout = 1'b1;
            $display("tester: no done after %0d cycles", MAX_CYCLES);
        end
        trim = 1'b0;
        en = 1'b0;
        #(EN_LOW) en = 1'b1;
        $display("tester: power-up at %0.1f ns", $realtime);
        $fflush;
    end

endmodule
