// Trim search of the real-number model with the timing of the transistor trim bench.
`timescale 1ns / 1ps

module model_search;

    // TIMING IN NS
    // As the transistor bench: reset, 10000 loaded before EN, TRIM 60 ns after EN, 50 ns bits
    // strobed 35 ns in.
    localparam real ENABLE = 6.0;
    localparam real TRIM = ENABLE + 60.0;
    localparam real FIRST_EDGE = 70.0;
    localparam real BIT = 50.0;
    localparam real HIGH = 35.0;
    localparam real STOP = FIRST_EDGE + 5 * BIT + 65.0;

    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic [4:0] code_in = 5'b10000;
    real        vtune = 0.0;
    logic [4:0] code_out;
    real        frequency;
    logic       done;
    logic       decision;

    string parameters;
    int law_code;
    int kvco_code;
    real kvco_low;
    real kvco_high;
    real fit_vtune;
    real frequency_low;
    real frequency_high;

    joilc_model model (.*);

    // STIMULUS
    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_search: give +parameters=FILE");
        if (!$value$plusargs("law_code=%d", law_code)) $fatal(1, "model_search: give +law_code=N");
        if (law_code < 0 || law_code > 31) $fatal(1, "model_search: law_code %0d is not a tail code", law_code);
        if (!$value$plusargs("kvco_code=%d", kvco_code) || !$value$plusargs("kvco_low=%f", kvco_low)
            || !$value$plusargs("kvco_high=%f", kvco_high) || !$value$plusargs("fit_vtune=%f", fit_vtune))
            $fatal(1, "model_search: give +kvco_code=N, +kvco_low=V, +kvco_high=V and +fit_vtune=V");
        if (kvco_code < 0 || kvco_code > 31) $fatal(1, "model_search: kvco_code %0d is not a tail code", kvco_code);
        if (!(kvco_high > kvco_low)) $fatal(1, "model_search: kvco_high is not above kvco_low");
        vtune = fit_vtune;
        model.load(parameters);
        #1 rst_n = 1'b1;
        #2 clk = 1'b1;
        #30 clk = 1'b0;
    end

    initial #(ENABLE) en = 1'b1;
    initial #(TRIM) trim = 1'b1;

    initial begin
        #(FIRST_EDGE);
        repeat (6) begin
            clk = 1'b1;
            #(HIGH) clk = 1'b0;
            #(BIT - HIGH);
        end
    end

    // REPORT
    initial begin
        #(STOP);
        if (!done) $fatal(1, "model_search: DONE did not rise by the end of the search");
        if ($isunknown(code_out)) $fatal(1, "model_search: CODE_OUT is unknown at the end");
        $display("code = %0d", code_out);
        $display("vpp = %.6f", model.vpp);
        $display("steady_vpp = %.6f", model.steady_vpp(code_out));
        $display("m = %.6f", model.margin(code_out));
        $display("startup_ns = %.6f", model.startup_time(code_out));
        $display("threshold_vpp = %.6f", model.threshold_vpp());
        $display("vpp_code16 = %.6f", model.steady_vpp(16));
        $display("m_code16 = %.6f", model.margin(16));
        $display("law_vpp = %.6f", model.steady_vpp(law_code));
        $display("law_m = %.6f", model.margin(law_code));

        // FREQUENCY AND KVCO
        // The output at the searched code, and KVCO at the transistors' code from the same equation.
        $display("f_ghz = %.6f", frequency * 1e-9);
        frequency_low = model.tank_frequency(kvco_code, kvco_low);
        frequency_high = model.tank_frequency(kvco_code, kvco_high);
        $display("kvco_mhz_v = %.6f", (frequency_high - frequency_low) * 1e-6 / (kvco_high - kvco_low));
        $finish;
    end

endmodule
