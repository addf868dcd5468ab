// Amplitude, margin and start-up time of the real-number model at every tail code of one band.
`timescale 1ns / 1ps

module model_sweep;

    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic [4:0] code_in = 5'b00000;
    logic [4:0] code_out;
    logic       done;
    logic       decision;

    string parameters;

    joilc_model model (.*);

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_sweep: give +parameters=FILE");
        model.load(parameters);
        for (int code = 0; code < 32; code++)
            $display("tail %0d m %.6f vpp %.6f t90_ns %.4f", code, model.margin(code),
                model.steady_vpp(code), model.startup_time(code));
        $finish;
    end

endmodule
