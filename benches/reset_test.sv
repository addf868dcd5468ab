// Reset test of joilc_trim inside the real-number model through one production sequence.
`timescale 1ns / 1ps

module reset_test;

    localparam real HALF_PERIOD = 100.0;   // 5 MHz CLK
    localparam real TESTER_DELAY = 50.0;   // after a falling edge
    localparam int EDGE_LIMIT = 10;

    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim = 1'b0;
    logic [4:0] code_in = 5'b11000;
    real        vtune = 0.9;
    logic [4:0] code_out;
    real        frequency;
    logic       done;
    logic       decision;

    joilc_model model (.*);

    bit armed = 1'b0;
    int events = 0;
    int samples = 0;
    int unknown_outputs = 0;

    always #(HALF_PERIOD) clk = ~clk;

    // SAMPLES
    // Icarus 13 returns 1 for $isunknown of a concatenation inside a task or function, so the XOR
    // reduction stands in, which is X whenever a bit is X or Z.
    function automatic bit unknown(input logic [6:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // Taken 1 ps after the event, so the asynchronous reset has acted when its own edge is sampled.
    // A NaN frequency is the real output's unknown.
    task automatic sample_outputs();
        #0.001;
        samples++;
        if (unknown({code_out, done, decision}) || frequency != frequency || !(frequency > 0.0)) begin
            unknown_outputs++;
            $display("unknown output at %0.3f ns: CODE_OUT %b, DONE %b, decision %b, frequency %g",
                     $realtime, code_out, done, decision, frequency);
        end
    endtask

    always @(clk or en or rst_n or trim or code_in)
        if (armed) begin
            events++;
            fork sample_outputs(); join_none
        end

    task automatic tester_slot();
        @(negedge clk);
        #(TESTER_DELAY);
    endtask

    // SEQUENCE
    initial begin
        int edges;
        logic [4:0] trimmed;

        // TYPICAL CORNER
        // EN stays low until the reset has acted, because the model's envelope turns to NaN for
        // good on an unknown tail code.
        for (int code = 0; code < 32; code++) begin
            model.q[code] = 9.27;
            model.rl[code] = 1.652;
            model.cd[code] = 2.12e-12;
            model.ld[code] = 1.99e-9;
            model.g0[code] = 8.6e-3 * (code / 31.0) ** 0.72;
            model.v0[code] = 0.25 + 0.17 * code / 31.0;
        end
        model.tune_points = '{0.0, 1.8};
        model.tune_capacitance = '{0.1e-12, 0.1e-12};
        model.detector_gain = 0.141;
        model.comparator_offset = 0.0;
        model.detector_offset = -0.141 * 0.6;
        model.validate();

        // RESET
        #30;
        armed = 1'b1;
        rst_n = 1'b0;
        tester_slot();
        en = 1'b1;
        tester_slot();
        rst_n = 1'b1;

        // BAND CHOICE
        // CODE_IN 11000 held for as long as the tester steps BANK through eight codes.
        repeat (8) tester_slot();
        code_in = 5'b10000;

        // TRIM
        tester_slot();
        trim = 1'b1;
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (done !== 1'b1 && edges < EDGE_LIMIT);
        if (done !== 1'b1) $display("reset_test: DONE did not rise within %0d clock edges of TRIM", EDGE_LIMIT);
        trimmed = unknown({2'b00, code_out}) ? 5'b00000 : code_out;

        // PROGRAMMING
        tester_slot();
        code_in = trimmed;
        tester_slot();
        trim = 1'b0;
        @(posedge clk);
        #20 en = 1'b0;
        #50 en = 1'b1;
        repeat (3) tester_slot();

        if (samples != events) $fatal(1, "reset_test: %0d samples for %0d events", samples, events);
        $display("reset_test: %0d samples from reset through the production sequence, trimmed code %b",
                 samples, trimmed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
