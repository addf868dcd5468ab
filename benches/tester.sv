`timescale 1ns / 1ps

module tester (
    input  logic       done,
    input  logic [4:0] code_out,
    output logic       clk,
    output logic       rst_n,
    output logic       trim,
    output logic       en,
    output logic [4:0] code_in,
    output logic       timeout   // done never came
);

    // TIMES IN NS
    // Each can be overridden by a plusarg of the same name, e.g. +period=200.
    real period = 200.0;
    real high = 100.0;     // clock high time, the clock rises at period - high
    real en_time = 100.0;  // EN rises with CODE_IN at 11000
    real settle = 300.0;   // from EN to the earliest TRIM
    real en_low = 60.0;    // EN low time after the search
    int reset_cycles = 2;  // RST_N low from time zero
    int max_cycles = 20;   // rising edges to wait for DONE

    logic [4:0] result;

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("high=%f", high));
        void'($value$plusargs("en_time=%f", en_time));
        void'($value$plusargs("settle=%f", settle));
        void'($value$plusargs("en_low=%f", en_low));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("max_cycles=%d", max_cycles));
    end

    // CLOCK
    initial begin
        clk = 1'b0;
        forever begin
            #(period - high) clk = 1'b1;
            #(high) clk = 1'b0;
        end
    end

    // PRODUCTION SEQUENCE
    // Reset and trim steps are launched on falling edges of the clock from one process,
    // so each lands half a period before the rising edge that samples it.
    initial begin
        rst_n = 1'b0;
        trim = 1'b0;
        en = 1'b0;
        code_in = 5'b11000;
        timeout = 1'b0;
        fork
            #(en_time) en = 1'b1;
        join_none

        repeat (reset_cycles) @(negedge clk);
        rst_n = 1'b1;

        while ($realtime < en_time + settle) @(negedge clk);
        code_in = 5'b10000;
        trim = 1'b1;

        // wait for done
        for (int i = 0; i < max_cycles && !done; i++) @(negedge clk);

        if (done) begin
            result = code_out;
            code_in = result;
            $display("tester: search returned %b at %0.1f ns", result, $realtime);
        end else begin
            timeout = 1'b1;
            $display("tester: no done after %0d cycles", max_cycles);
        end
        trim = 1'b0;
        en = 1'b0;
        #(en_low) en = 1'b1;
    end

endmodule
