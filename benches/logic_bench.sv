// Self-checking bench of joilc_trim inside the real-number model at the production trim timing.
`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF_PERIOD = 100.0;   // 5 MHz CLK
    localparam real TESTER_DELAY = 50.0;   // after a falling edge
    localparam real TANK_Q = 9.27;
    localparam real TANK_RL = 1.652;
    localparam real TANK_CD = 2.12e-12;
    localparam real TANK_LD = 1.99e-9;
    localparam real DETECTOR_GAIN = 0.141;
    localparam real LONGEST_START = 40.0;  // ns from 1 mV to 90% at any running code
    localparam int RAMPS = 8;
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

    int failures = 0;
    int checks = 0;
    int searches = 0;
    int restarts = 0;
    string scenario = "first reset";
    real fractions [0:2] = '{0.1, 0.5, 0.9};

    // CLOCK
    // Clearing clock_running holds CLK at its level from the next half period on.
    bit clock_running = 1'b1;

    initial forever begin
        #(HALF_PERIOD);
        if (clock_running) clk = ~clk;
    end

    // CHECKS
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.0f ns, %s: %s", $realtime, scenario, what);
        end
    endtask

    // UNKNOWN OUTPUTS
    // Outputs are sampled 1 ps after every clock edge and every input or output change, from the
    // first reset on, so the asynchronous reset has acted when its edge is sampled.
    bit armed = 1'b0;
    bit unknown_seen = 1'b0;
    real unknown_time = 0.0;

    // Icarus 13 returns 1 for $isunknown of a concatenation inside a task or function, so the XOR
    // reduction stands in, which is X whenever a bit is X or Z.
    function automatic bit unknown(input logic [6:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic sample_outputs();
        #0.001;
        if (unknown({code_out, done, decision}) && !unknown_seen) begin
            unknown_seen = 1'b1;
            unknown_time = $realtime;
        end
    endtask

    always @(clk or en or rst_n or trim or code_in or code_out or done or decision)
        if (armed) fork sample_outputs(); join_none

    task automatic check_known();
        check(!unknown_seen, $sformatf("an output was unknown at %0.3f ns", unknown_time));
        check(model.amplitude == model.amplitude, "the model's amplitude is NaN");
        unknown_seen = 1'b0;
    endtask

    // TRIALS
    // While a search runs with EN steady, each strobe must see the steady amplitude of the code on
    // trial. This holds because every running code of every ramp starts well inside 100 ns.
    bit watch_trials = 1'b0;
    real level_at_edge;

    always @(negedge clk) if (watch_trials) begin
        #1;
        check(decision === (model.steady_vpp(model.tail) > model.threshold_vpp()),
              $sformatf("decision %b on trial code %0d does not follow its steady amplitude",
                        decision, model.tail));
    end

    always @(posedge clk) if (watch_trials) begin
        level_at_edge = model.amplitude;
        #1;
        if (model.margin(model.tail) > 1.0 && level_at_edge < 1e-4) restarts++;
    end

    // RAMPS
    function automatic string ramp_name(input int ramp);
        case (ramp)
            0: return "linear ramp";
            1: return "geometric ramp";
            2: return "ramp starting at code 9";
            3: return "ramp starting at code 16";
            4: return "ramp starting at code 3";
            5: return "concave ramp";
            6: return "convex ramp";
            default: return "fine ramp";
        endcase
    endfunction

    function automatic int first_running(input int ramp);
        case (ramp)
            2: return 9;
            3: return 16;
            4: return 3;
            default: return 0;
        endcase
    endfunction

    function automatic real ramp_vpp(input int ramp, input int code);
        if (code < first_running(ramp)) return 0.0;
        case (ramp)
            0: return 0.30 + 0.020 * code;
            1: return 0.80 * 1.035 ** (code - 24);
            2: return 0.35 + 0.026 * (code - 9);
            3: return 0.50 + 0.028 * (code - 16);
            4: return 0.20 + 0.025 * (code - 3);
            5: return 0.25 + 0.70 * $sqrt(code / 31.0);
            6: return 0.30 + 0.006 * code + 0.0005 * code * code;
            default: return 0.78 + 0.0035 * code;
        endcase
    endfunction

    // Codes below start-up keep m under 0.8, and running codes rise from 1.45 to 2.4.
    function automatic real ramp_margin(input int ramp, input int code);
        int first;
        first = first_running(ramp);
        if (code < first) return 0.8 * code / first;
        return 1.45 + 0.95 * (code - first) / (31.0 - first);
    endfunction

    task automatic load_ramp(input int ramp);
        real m;
        for (int code = 0; code < 32; code++) begin
            m = ramp_margin(ramp, code);
            model.q[code] = TANK_Q;
            model.rl[code] = TANK_RL;
            model.cd[code] = TANK_CD;
            model.ld[code] = TANK_LD;
            model.g0[code] = m / (2.0 * TANK_Q ** 2 * TANK_RL);
            model.v0[code] = m > 1.0 ? ramp_vpp(ramp, code) * $sqrt(3.0) / 4.0 / $sqrt(1.0 - 1.0 / m) : 0.3;
        end
        // The search never reads the frequency, so a flat varactor stands in.
        model.tune_points = '{0.0, 1.8};
        model.tune_capacitance = '{0.1e-12, 0.1e-12};
        model.detector_gain = DETECTOR_GAIN * (0.95 + 0.1 * ramp / (RAMPS - 1));
        model.comparator_offset = 1.5e-3 * (ramp % 3 - 1);
        model.validate();
        for (int code = 0; code < 32; code++) begin
            if ($abs(model.steady_vpp(code) - ramp_vpp(ramp, code)) > 1e-9)
                $fatal(1, "logic_bench: %s gives %.6f Vpp at code %0d, not %.6f", ramp_name(ramp),
                       model.steady_vpp(code), code, ramp_vpp(ramp, code));
            if (code > 0 && model.steady_vpp(code) <= model.steady_vpp(code - 1) && code >= first_running(ramp))
                $fatal(1, "logic_bench: %s does not rise at code %0d", ramp_name(ramp), code);
            if (model.margin(code) > 1.0 && model.startup_time(code) > LONGEST_START)
                $fatal(1, "logic_bench: %s takes %.1f ns to start at code %0d", ramp_name(ramp),
                       model.startup_time(code), code);
        end
    endtask

    // THRESHOLDS
    // Position -1 puts the threshold below code 0, and 31 above code 31.
    function automatic real step_threshold(input int ramp, input int position, input real fraction);
        if (position < 0) return ramp_vpp(ramp, 0) - fraction * (ramp_vpp(ramp, 1) - ramp_vpp(ramp, 0));
        if (position == 31) return ramp_vpp(ramp, 31) + fraction * (ramp_vpp(ramp, 31) - ramp_vpp(ramp, 30));
        return ramp_vpp(ramp, position) + fraction * (ramp_vpp(ramp, position + 1) - ramp_vpp(ramp, position));
    endfunction

    // The rule the RTL and VREF are built on, read from the model alone.
    function automatic int largest_code_below();
        for (int code = 31; code >= 0; code--)
            if (model.steady_vpp(code) < model.threshold_vpp()) return code;
        return 0;
    endfunction

    // VREF moves the detector's offset, so the threshold is set there.
    task automatic set_threshold(input int ramp, input int position, input real fraction, output int expected);
        real threshold;
        threshold = step_threshold(ramp, position, fraction);
        if (threshold < 1e-3) $fatal(1, "logic_bench: threshold %.6f Vpp is too close to the noise floor", threshold);
        model.detector_offset = model.comparator_offset - model.detector_gain * threshold;
        model.validate();
        if ($abs(model.threshold_vpp() - threshold) > 1e-9)
            $fatal(1, "logic_bench: the model puts the threshold at %.6f Vpp, not %.6f", model.threshold_vpp(), threshold);
        expected = largest_code_below();
        if (expected != (position < 0 ? 0 : position))
            $fatal(1, "logic_bench: threshold %.6f Vpp on the %s lies below code %0d, not above code %0d",
                   threshold, ramp_name(ramp), expected, position);
        scenario = $sformatf("%s, threshold %.1f step %s code %0d (%.4f Vpp)", ramp_name(ramp), fraction,
                             position < 0 ? "below" : "above", position < 0 ? 0 : position, threshold);
    endtask

    function automatic bit fits(input int ramp, input int position);
        return position >= first_running(ramp) - 1 && (position >= 0 || first_running(ramp) == 0);
    endfunction

    // Each position takes each fraction once, on the ramps in turn. The ramps with codes below
    // start-up also take the positions where a trial rings down and a later one restarts.
    function automatic bit selected(input int ramp, input int position, input int fraction_index);
        int turn;
        turn = (position + 1 + 3 * fraction_index) % RAMPS;
        while (!fits(turn, position)) turn = (turn + 1) % RAMPS;
        return turn == ramp
            || (ramp == 2 && (position == 8 || position == 11))
            || (ramp == 3 && position == 15)
            || (ramp == 4 && (position == 2 || position == 3));
    endfunction

    // PRODUCTION STEPS
    // The tester changes its inputs half way between a falling edge and the next rising edge.
    task automatic tester_slot();
        @(negedge clk);
        #(TESTER_DELAY);
    endtask

    task automatic after_rise();
        @(posedge clk);
        #1;
    endtask

    task automatic raise_trim(input bit watch);
        code_in = 5'b10000;
        trim = 1'b1;
        watch_trials = watch;
    endtask

    // Rising edges until DONE is high, at most EDGE_LIMIT, and 0 when it never rose.
    task automatic await_done(output int edges);
        int count;
        count = 0;
        do begin
            after_rise();
            count++;
        end while (done !== 1'b1 && count < EDGE_LIMIT);
        edges = done === 1'b1 ? count : 0;
    endtask

    function automatic logic [4:0] readable(input logic [4:0] code);
        return unknown({2'b00, code}) ? 5'b00000 : code;
    endfunction

    // CODE_IN programmed and TRIM lowered, then EN low for 50 ns, ending at a tester slot.
    task automatic lower_trim(input logic [4:0] programmed);
        tester_slot();
        code_in = programmed;
        trim = 1'b0;
        watch_trials = 1'b0;
        after_rise();
        check(code_out === programmed && done === 1'b0,
              $sformatf("TRIM low gives CODE_OUT %b and DONE %b, not CODE_IN %b and DONE 0", code_out, done, programmed));
        #29 en = 1'b0;
        #50 en = 1'b1;
        tester_slot();
    endtask

    task automatic check_result(input int edges, input int expected_edges, input int expected);
        if (edges == 0)
            check(1'b0, $sformatf("DONE did not rise within %0d clock edges", EDGE_LIMIT));
        else
            check(edges == expected_edges, $sformatf("DONE rose on clock edge %0d, not %0d", edges, expected_edges));
        check(code_out === 5'(expected), $sformatf("CODE_OUT %0d at DONE, expected %0d", code_out, expected));
    endtask

    // One TRIM cycle from a tester slot, as in production.
    task automatic trim_cycle(input int expected);
        int edges;
        raise_trim(1'b1);
        await_done(edges);
        check_result(edges, 6, expected);
        searches++;
        lower_trim(readable(code_out));
        check_known();
    endtask

    // MODE CHANGES
    // A search interrupted by EN or TRIM is judged only on known outputs. One that resumes after a
    // held clock, or starts again after a reset with TRIM high, must still end on the right code.
    // Each change ends as in production with EN high, TRIM low and a new TRIM cycle that must
    // return the right code.
    task automatic recover(input string base, input string change, input int expected);
        int edges;
        await_done(edges);
        lower_trim(readable(code_out));
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    // EN falls 60 ns after the rising edge of the trial, so its strobe sees a tank that rang down.
    task automatic enable_low(input int trial, input real low_time, input int expected);
        string base;
        string change;
        base = scenario;
        change = $sformatf("EN low for %0.0f ns at trial %0d", low_time, trial);
        scenario = {base, ", ", change};
        raise_trim(1'b0);
        repeat (trial) @(posedge clk);
        #60 en = 1'b0;
        #(low_time) en = 1'b1;
        recover(base, change, expected);
    endtask

    task automatic trim_low(input int trial, input int expected);
        string base;
        string change;
        base = scenario;
        change = $sformatf("TRIM low at trial %0d", trial);
        scenario = {base, ", ", change};
        raise_trim(1'b0);
        repeat (trial) @(posedge clk);
        lower_trim(5'b00111);
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    // A held clock must not disturb the search, which resumes and returns the right code.
    task automatic clock_hold(input int trial, input bit high, input int expected);
        int edges;
        string base;
        string change;
        base = scenario;
        if (high) change = $sformatf("CLK held high for 1000 ns at trial %0d", trial);
        else change = $sformatf("CLK held low for 1000 ns at trial %0d", trial);
        scenario = {base, ", ", change};
        raise_trim(1'b1);
        repeat (trial) @(posedge clk);
        if (!high) @(negedge clk);
        clock_running = 1'b0;
        #950 clock_running = 1'b1;
        await_done(edges);
        check_result(edges, 6 - trial, expected);
        lower_trim(readable(code_out));
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    task automatic clock_hold_trim_low(input int trial, input int expected);
        string base;
        string change;
        base = scenario;
        change = $sformatf("CLK held low for 1000 ns at trial %0d with TRIM and EN lowered", trial);
        scenario = {base, ", ", change};
        raise_trim(1'b0);
        repeat (trial) @(posedge clk);
        @(negedge clk);
        clock_running = 1'b0;
        #200 code_in = 5'b00101;
        trim = 1'b0;
        #100 en = 1'b0;
        #50 en = 1'b1;
        #600 clock_running = 1'b1;
        after_rise();
        check(code_out === 5'b00101 && done === 1'b0,
              $sformatf("first edge after the hold gives CODE_OUT %b and DONE %b, not 00101 and 0", code_out, done));
        tester_slot();
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    // With TRIM still high after the reset, the logic searches again from 10000 on its own.
    task automatic reset_pulse(input int trial, input int expected);
        int edges;
        string base;
        string change;
        base = scenario;
        change = $sformatf("RST_N low for 50 ns at trial %0d with TRIM high", trial);
        scenario = {base, ", ", change};
        raise_trim(1'b0);
        repeat (trial) @(posedge clk);
        #30 rst_n = 1'b0;
        #1;
        check(code_out === 5'b00000 && done === 1'b0,
              $sformatf("RST_N low gives CODE_OUT %b and DONE %b, not 00000 and 0", code_out, done));
        #49 rst_n = 1'b1;
        await_done(edges);
        check_result(edges, 6, expected);
        lower_trim(readable(code_out));
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    task automatic reset_over_edge(input int trial, input int expected);
        string base;
        string change;
        base = scenario;
        change = $sformatf("RST_N low over a clock edge at trial %0d with TRIM lowered", trial);
        scenario = {base, ", ", change};
        raise_trim(1'b0);
        repeat (trial) @(posedge clk);
        tester_slot();
        rst_n = 1'b0;
        #1;
        check(code_out === 5'b00000 && done === 1'b0,
              $sformatf("RST_N low gives CODE_OUT %b and DONE %b, not 00000 and 0", code_out, done));
        #99 trim = 1'b0;
        tester_slot();
        rst_n = 1'b1;
        check(code_out === 5'b00000 && done === 1'b0,
              $sformatf("CODE_OUT %b and DONE %b through the reset, not 00000 and 0", code_out, done));
        lower_trim(5'b01010);
        check_known();
        scenario = {base, ", new TRIM cycle after ", change};
        trim_cycle(expected);
    endtask

    // SEQUENCE
    initial begin
        int expected;

        // FIRST RESET
        // EN stays low until the reset has acted, because the model's envelope turns to NaN for
        // good on an unknown tail code.
        load_ramp(0);
        #30;
        armed = 1'b1;
        rst_n = 1'b0;
        #1;
        check(code_out === 5'b00000 && done === 1'b0,
              $sformatf("RST_N low gives CODE_OUT %b and DONE %b, not 00000 and 0", code_out, done));
        tester_slot();
        rst_n = 1'b1;
        en = 1'b1;
        tester_slot();
        check(code_out === 5'b11000 && done === 1'b0,
              $sformatf("CODE_OUT %b and DONE %b after the reset with TRIM low, not 11000 and 0", code_out, done));
        check_known();

        // THRESHOLDS ON EVERY RAMP
        for (int ramp = 0; ramp < RAMPS; ramp++) begin
            load_ramp(ramp);
            for (int fraction_index = 0; fraction_index < 3; fraction_index++)
                for (int position = -1; position <= 31; position++)
                    if (selected(ramp, position, fraction_index)) begin
                        set_threshold(ramp, position, fractions[fraction_index], expected);
                        trim_cycle(expected);
                    end
        end

        // MODE CHANGES
        // On the ramp that starts at code 9, where EN low stops the tank. Half a step above code 9
        // the search tries 16, 8, 12, 10 and 9, and half a step above code 20 it tries 16, 24, 20,
        // 22 and 21, so EN low during the 11000 trial leaves 11000 with DONE high.
        load_ramp(2);
        for (int trial = 1; trial <= 5; trial++) begin
            set_threshold(2, 9, 0.5, expected);
            enable_low(trial, 50.0, expected);
        end
        set_threshold(2, 20, 0.5, expected);
        enable_low(2, 50.0, expected);
        set_threshold(2, 20, 0.5, expected);
        enable_low(2, 650.0, expected);
        set_threshold(2, 9, 0.5, expected);
        enable_low(5, 400.0, expected);
        set_threshold(2, 9, 0.5, expected);
        trim_low(2, expected);
        set_threshold(2, 20, 0.5, expected);
        trim_low(4, expected);
        set_threshold(2, 9, 0.1, expected);
        clock_hold(3, 1'b1, expected);
        set_threshold(2, 20, 0.9, expected);
        clock_hold(2, 1'b0, expected);
        set_threshold(2, 9, 0.9, expected);
        clock_hold_trim_low(3, expected);
        set_threshold(2, 20, 0.1, expected);
        reset_pulse(3, expected);
        set_threshold(2, 9, 0.5, expected);
        reset_over_edge(1, expected);

        // SUMMARY
        scenario = "whole bench";
        check(restarts > 0, "no search trial restarted the tank from the noise floor");
        $display("logic_bench: %0d checks, %0d TRIM cycles judged, %0d trials restarted from the noise floor",
                 checks, searches, restarts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
