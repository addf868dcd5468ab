// Amplitude, margin, start-up time and frequency of the real-number model in one band.
`timescale 1ns / 1ps

module model_sweep;

    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic [4:0] code_in = 5'b00000;
    real        vtune = 0.0;
    logic [4:0] code_out;
    real        frequency;
    logic       done;
    logic       decision;

    string parameters;
    int nearest;

    joilc_model model (.*);

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_sweep: give +parameters=FILE");
        model.load(parameters);
        for (int code = 0; code < 32; code++)
            $display("tail %0d m %.6f vpp %.6f t90_ns %.4f", code, model.margin(code),
                model.steady_vpp(code), model.startup_time(code));

        // FREQUENCY AGAINST VTUNE
        // At the code whose steady swing lies nearest 0.8 Vpp, as a search would leave it.
        nearest = 31;
        for (int code = 0; code < 32; code++)
            if ($abs(model.steady_vpp(code) - 0.8) < $abs(model.steady_vpp(nearest) - 0.8)) nearest = code;
        for (int i = 0; i < model.tune_points.size(); i++)
            $display("tune %.6f tail %0d f_ghz %.6f", model.tune_points[i], nearest,
                model.tank_frequency(nearest, model.tune_points[i]) * 1e-9);
        $finish;
    end

endmodule
