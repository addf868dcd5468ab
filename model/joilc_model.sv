// Real-number model of joilc: the four-dimensional start-up model around the trim logic that ships.
`timescale 1ns / 1ps

module joilc_model (
    input  logic       en,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic [4:0] code_in,
    input  real        vtune,
    output logic [4:0] code_out,
    output real        frequency,
    output logic       done,
    output logic       decision
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979;
    localparam real START = 1e-3;       // differential start at the enable edge, V
    localparam real STEP = 20e-12;      // envelope time step, s

    // PARAMETERS FROM THE BLOCK BENCHES
    real g0 [0:31];             // slope at the origin of the pair's I-V, A/V
    real v0 [0:31];             // V0 of the cubic fitted over the stated span, V
    real q [0:31];              // sqrt(L/C)/rL of one half at the port
    real rl [0:31];             // series loss of one half, ohm
    real cd [0:31];             // differential port capacitance, F
    real ld [0:31];             // differential inductance at the port, H
    real tune_points [$];       // VTUNE of each varactor point, rising, V
    real tune_capacitance [$];  // differential varactor capacitance at the tank's swing, F
    real fit_vtune = 0.0;       // VTUNE at which the port was fitted, V
    real detector_gain = 0.0;   // DET - REF per volt of Vpp
    real detector_offset = 0.0; // DET - REF at zero amplitude, V
    real comparator_offset = 0.0;  // DET - REF at which the decision flips, V
    real temperature = 27.0;    // C

    // STATE
    real amplitude = 0.0;       // peak differential amplitude, V
    real vpp = 0.0;             // differential peak-to-peak, V
    bit ready = 1'b0;           // parameters loaded and in range
    logic [4:0] tail;           // code the tail DAC sees

    // TRIM LOGIC
    joilc_trim logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .trim(trim),
        .decision(decision),
        .code_in(code_in),
        .code_out(code_out),
        .done(done)
    );

    // EN gates the unit switches, so the tail sees code 0 while EN is low. An unknown code
    // before reset also counts as code 0, because an X index would read zeros and stop the envelope.
    assign tail = (en === 1'b1 && (^code_out) !== 1'bx) ? code_out : 5'b00000;

    // START-UP MODEL
    function automatic real parallel_resistance(input int code);
        return 2.0 * q[code] ** 2 * rl[code];
    endfunction

    function automatic real margin(input int code);
        return 2.0 * q[code] ** 2 * g0[code] * rl[code];
    endfunction

    function automatic real steady_vpp(input int code);
        real m;
        m = margin(code);
        return m > 1.0 ? 4.0 / $sqrt(3.0) * v0[code] * $sqrt(1.0 - 1.0 / m) : 0.0;
    endfunction

    function automatic real growth_rate(input int code);
        return (margin(code) - 1.0) / (2.0 * parallel_resistance(code) * cd[code]);
    endfunction

    // The tank never rings below its thermal noise, sqrt(kT/C_d), from which a restart grows.
    function automatic real noise_floor(input int code);
        return $sqrt(BOLTZMANN * (temperature + 273.15) / cd[code]);
    endfunction

    // Time from the 1 mV start to 90% of the steady amplitude, from the closed form of the
    // envelope equation below, in ns. Negative where the tank does not start.
    function automatic real startup_time(input int code);
        real limit;
        real target;
        if (margin(code) <= 1.0) return -1.0;
        limit = (steady_vpp(code) / 2.0) ** 2;
        target = 0.81 * limit;
        return 1e9 * $ln(target * (limit - START ** 2) / (START ** 2 * (limit - target)))
            / (2.0 * growth_rate(code));
    endfunction

    // TANK FREQUENCY
    // The varactor's capacitance comes from a sine at the band's frequency and the tank's swing,
    // because a small-signal C-V reads KVCO high where it is steep. Between points it is linear,
    // and beyond the ends it holds the end value.
    function automatic real varactor_capacitance(input real tune);
        int last;
        real fraction;
        last = tune_points.size() - 1;
        if (tune <= tune_points[0]) return tune_capacitance[0];
        if (tune >= tune_points[last]) return tune_capacitance[last];
        for (int i = 0; i < last; i++)
            if (tune < tune_points[i + 1]) begin
                fraction = (tune - tune_points[i]) / (tune_points[i + 1] - tune_points[i]);
                return tune_capacitance[i] + fraction * (tune_capacitance[i + 1] - tune_capacitance[i]);
            end
        return tune_capacitance[last];
    endfunction

    // f = 1 / (2 pi sqrt(L_d (C_d(bank) + C_v(VTUNE)))), where the port's C_d holds the varactor
    // at the VTUNE of the fit.
    function automatic real tank_frequency(input int code, input real tune);
        real bank_capacitance;
        bank_capacitance = cd[code] - varactor_capacitance(fit_vtune);
        return 1.0 / (2.0 * PI * $sqrt(ld[code] * (bank_capacitance + varactor_capacitance(tune))));
    endfunction

    always @(vtune, tail, ready) frequency = ready ? tank_frequency(tail, vtune) : 0.0;

    // ENVELOPE
    // da/dt = a / (2 C_d) (g0 - 1/Rp,d - 3/4 g0 a^2 / V0^2), which settles at the steady amplitude
    // where m > 1 and decays to the noise floor where m < 1.
    always @(posedge en) amplitude = (amplitude > START) ? amplitude : START;

    initial begin
        wait (ready);
        forever begin
            #(STEP * 1e9);
            amplitude = amplitude + STEP * amplitude / (2.0 * cd[tail])
                * (g0[tail] - 1.0 / parallel_resistance(tail) - 0.75 * g0[tail] * (amplitude / v0[tail]) ** 2);
            if (amplitude < noise_floor(tail)) amplitude = noise_floor(tail);
            vpp = 2.0 * amplitude;
        end
    end

    // DETECTOR AND COMPARATOR
    // The StrongARM latch decides on the falling edge and the SR latch holds it through the next rise.
    function automatic real detector_difference(input real level);
        return detector_gain * level + detector_offset;
    endfunction

    function automatic real threshold_vpp();
        return (comparator_offset - detector_offset) / detector_gain;
    endfunction

    initial decision = 1'b0;

    always @(negedge clk) decision <= detector_difference(vpp) > comparator_offset;

    // PARAMETER FILE
    // Lines of "name value", "code N g0 v0 q rl cd ld" for every tail code, and
    // "varactor VTUNE C" for each varactor point in rising VTUNE.
    task automatic load(input string path);
        int file;
        int count;
        int code;
        string name;
        real value;
        real tune;
        real capacitance;
        int codes;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "joilc_model: cannot open %s", path);
        codes = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name == "code") begin
                count = $fscanf(file, "%d", code);
                if (count != 1 || code < 0 || code > 31) $fatal(1, "joilc_model: bad code line in %s", path);
                count = $fscanf(file, "%f %f %f %f %f %f", g0[code], v0[code], q[code], rl[code], cd[code], ld[code]);
                if (count != 6) $fatal(1, "joilc_model: code %0d in %s needs six values", code, path);
                codes++;
            end else if (name == "varactor") begin
                count = $fscanf(file, "%f %f", tune, capacitance);
                if (count != 2) $fatal(1, "joilc_model: a varactor line in %s needs two values", path);
                tune_points.push_back(tune);
                tune_capacitance.push_back(capacitance);
            end else begin
                count = $fscanf(file, "%f", value);
                if (count != 1) $fatal(1, "joilc_model: %s in %s has no value", name, path);
                if (name == "detector_gain") detector_gain = value;
                else if (name == "detector_offset") detector_offset = value;
                else if (name == "comparator_offset") comparator_offset = value;
                else if (name == "temperature") temperature = value;
                else if (name == "fit_vtune") fit_vtune = value;
                else $fatal(1, "joilc_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);
        if (codes != 32) $fatal(1, "joilc_model: %s gives %0d tail codes, not 32", path, codes);
        validate();
    endtask

    // The envelope runs only once every parameter is in range.
    task automatic validate();
        if (!(detector_gain > 0.0)) $fatal(1, "joilc_model: detector_gain is not positive");
        for (int i = 0; i < 32; i++)
            if (!(v0[i] > 0.0 && q[i] > 0.0 && rl[i] > 0.0 && cd[i] > 0.0 && ld[i] > 0.0 && g0[i] >= 0.0))
                $fatal(1, "joilc_model: tail code %0d has a parameter out of range", i);
        if (tune_points.size() < 2) $fatal(1, "joilc_model: fewer than two varactor points");
        for (int i = 0; i < tune_points.size(); i++) begin
            if (!(tune_capacitance[i] > 0.0)) $fatal(1, "joilc_model: varactor point %0d is not positive", i);
            if (i > 0 && !(tune_points[i] > tune_points[i - 1]))
                $fatal(1, "joilc_model: varactor points are not in rising VTUNE");
        end
        for (int i = 0; i < 32; i++)
            if (!(cd[i] - varactor_capacitance(fit_vtune) > 0.0))
                $fatal(1, "joilc_model: tail code %0d leaves no bank capacitance", i);
        ready = 1'b1;
    endtask

endmodule
