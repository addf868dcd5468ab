`timescale 1ns / 1ps

module trim_test;

    localparam real PERIOD = 200.0;  // 5 MHz trim clock

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim = 1'b0;
    logic       decision = 1'b0;
    logic [4:0] code_in = 5'b11000;
    logic [4:0] code_out;
    logic       done;

    int threshold = 0;
    int passed = 0;
    int failed = 0;
    bit watch_edges = 1'b0;

    joilc_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim(trim),
        .decision(decision),
        .code_in(code_in),
        .code_out(code_out),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR MODEL
    // Strobed on the falling edge and held until the next one, like the SR latch.
    always @(negedge clk) decision <= (code_out > threshold);

    // CHECKS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (code_out %b, done %b)", $time, what, code_out, done);
        end
    endtask

    // An X or Z on any bit makes the reduction X.
    function automatic bit known();
        return (^{code_out, done}) !== 1'bx;
    endfunction

    always @(posedge clk or negedge clk) begin
        #1;
        if (watch_edges) check(known(), "output unknown at a clock edge");
    end

    // Stimulus changes on the falling edge, half a period before the edge that samples it.
    task automatic after_rise();
        @(posedge clk);
        #1;
    endtask

    task automatic at_fall();
        @(negedge clk);
        #1;
    endtask

    // SEARCH
    // After the rising edge that decides bit b, the bits above and at b hold the result
    // and bit b-1 is the next trial.
    function automatic logic [4:0] expected_code(input int b, input int limit);
        int code;
        code = ((limit >> b) << b) | ((1 << b) >> 1);
        return code[4:0];
    endfunction

    task automatic run_search(input int limit, input logic [4:0] program_code);
        at_fall();
        threshold = limit;
        code_in = 5'b10000;
        trim = 1'b1;

        for (int b = 5; b >= 0; b--) begin
            after_rise();
            check(code_out == expected_code(b, limit),
                  $sformatf("threshold %0d, trial code after bit %0d", limit, b));
            check(done == (b == 0), $sformatf("threshold %0d, done after bit %0d", limit, b));
        end

        for (int i = 0; i < 3; i++) begin
            after_rise();
            check(code_out == limit[4:0] && done, $sformatf("threshold %0d, result held", limit));
        end

        at_fall();
        code_in = program_code;
        trim = 1'b0;
        after_rise();
        check(!done, $sformatf("threshold %0d, done falls with trim", limit));
        check(code_out == program_code, $sformatf("threshold %0d, programmed code", limit));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RESET
        #7;
        rst_n = 1'b0;
        #3;
        check(known(), "outputs known in reset before any clock");
        check(code_out == 5'b00000 && !done, "reset values");
        at_fall();
        rst_n = 1'b1;
        watch_edges = 1'b1;
        check(code_out == 5'b00000 && !done, "reset values held after release");

        // PASS-THROUGH WITH TRIM LOW
        for (int code = 0; code < 32; code++) begin
            at_fall();
            code_in = code[4:0];
            after_rise();
            check(code_out == code[4:0] && !done, $sformatf("trim low passes code %0d", code));
        end

        // EVERY THRESHOLD
        for (int limit = 0; limit < 32; limit++)
            run_search(limit, 5'(limit ^ 5'b10101));

        // ABORT IN THE MIDDLE OF A SEARCH
        at_fall();
        threshold = 9;
        code_in = 5'b10000;
        trim = 1'b1;
        for (int i = 0; i < 3; i++) after_rise();
        at_fall();
        code_in = 5'b00111;
        trim = 1'b0;
        after_rise();
        check(code_out == 5'b00111 && !done, "abort passes code_in");
        run_search(22, 5'b10110);

        // ASYNCHRONOUS RESET IN THE MIDDLE OF A SEARCH
        at_fall();
        threshold = 27;
        trim = 1'b1;
        for (int i = 0; i < 4; i++) after_rise();
        #20;
        rst_n = 1'b0;
        #2;
        check(code_out == 5'b00000 && !done, "asynchronous reset clears a search");
        at_fall();
        trim = 1'b0;
        rst_n = 1'b1;
        run_search(5, 5'b00101);

        // SUMMARY
        at_fall();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "trim_test failed");
        $finish;
    end

endmodule
