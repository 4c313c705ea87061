`timescale 1ns / 1ps

module cresmo_model;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TWO_PI = 6.283185307179586;
    localparam real SWING = 0.4;

    // block parameters, by name, from the run's own folder
    localparam int MAX_PARAMETERS = 64;
    string parameter_name [MAX_PARAMETERS];
    real   parameter_value [MAX_PARAMETERS];
    int    parameter_count;

    // stimulus
    string parameter_path;
    string output_path;
    int    clocks;
    real   dc_input;
    real   amplitude_dbfs;
    int    signal_bin;
    int    signal_cycles;
    int    signal_period;
    int    seed;

    // loop constants, in volts differential and farads a side
    real reference;
    real c_dac [4];
    real c_dac_total;
    real c_i1, c_s2, c_i2;
    real gain_u, gain_x1, gain_x2;
    real threshold [4];
    real offset [4];
    real step_error;
    real ota1_gain_db, ota1_swing_db, ota2_gain_db, ota2_swing_db;
    real input_sigma, int2_sigma, adder_sigma;

    // loop state
    real u, sampled, q, level, feedback, x1, x2, x1_next, x2_next;
    bit  decision [4];
    longint unsigned state;
    int  out;

    function automatic real get(string name);
        for (int i = 0; i < parameter_count; i++)
            if (parameter_name[i] == name)
                return parameter_value[i];
        $fatal(1, "model: parameter %s is missing", name);
        return 0.0;
    endfunction

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(TWO_PI * uniform());
    endfunction

    // finite gain with its fall at swing: 1/A grows with the square of the output
    function automatic real inverse_gain(real gain_db, real swing_gain_db, real output_voltage);
        real at_rest, at_swing;
        at_rest = 10.0 ** (-gain_db / 20.0);
        at_swing = 10.0 ** (-swing_gain_db / 20.0);
        return at_rest + (at_swing - at_rest) * (output_voltage / SWING) ** 2;
    endfunction

    // one switched-capacitor integration with a finite-gain amplifier
    function automatic real integrate(real state_voltage, real charge_ratio, real inverse_a, real drive);
        return state_voltage * (1.0 - charge_ratio * inverse_a)
             + charge_ratio * drive / (1.0 + (1.0 + charge_ratio) * inverse_a);
    endfunction

    task automatic read_parameters(string path);
        int    file;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        parameter_count = 0;
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            if (parameter_count == MAX_PARAMETERS)
                $fatal(1, "model: more than %0d parameters in %s", MAX_PARAMETERS, path);
            parameter_name[parameter_count] = name;
            parameter_value[parameter_count] = value;
            parameter_count++;
        end
        if (!$feof(file))
            $fatal(1, "model: %s has a line that is not a name and a number", path);
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: +parameters= is missing");
        if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model: +out= is missing");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "model: +clocks= is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model: +seed= is missing");
        signal_cycles = 0;
        dc_input = 0.0;
        if ($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) begin
            if (!$value$plusargs("signal_cycles=%d", signal_cycles)
                || !$value$plusargs("signal_period=%d", signal_period))
                $fatal(1, "model: a sine needs +signal_cycles= and +signal_period=");
        end else if (!$value$plusargs("dc=%f", dc_input)) begin
            $fatal(1, "model: give +amplitude_dbfs= or +dc=");
        end
        read_parameters(parameter_path);
        state = 64'h9e3779b97f4a7c15 ^ longint'(seed);

        // references and capacitors
        reference = get("vrefp") - get("vrefn");
        c_dac_total = 0.0;
        for (int k = 0; k < 4; k++) begin
            c_dac[k] = get($sformatf("cdac%0d", k));
            c_dac_total += c_dac[k];
        end
        c_i1 = get("ci1");
        c_s2 = get("cs2");
        c_i2 = get("ci2");
        gain_u = get("adder_gain_u");
        gain_x1 = get("adder_gain_x1");
        gain_x2 = get("adder_gain_x2");
        // the int1 step is taken against the source, so its error holds the input tracking error too,
        // and it scales the whole charge: on the input alone it would move the DC means, which the
        // transistors do not show
        step_error = get("int1_step_error");
        ota1_gain_db = get("ota1_gain_db");
        ota1_swing_db = get("ota1_gain_swing_db");
        ota2_gain_db = get("ota2_gain_db");
        ota2_swing_db = get("ota2_gain_swing_db");

        // comparator k flips at its ladder tap; d0 and d3 are the outer pair
        threshold[0] = -get("tap_outer") * reference;
        threshold[1] = -get("tap_inner") * reference;
        threshold[2] = get("tap_inner") * reference;
        threshold[3] = get("tap_outer") * reference;

        // residual offsets within the bound that the calibration is held to
        for (int k = 0; k < 4; k++)
            offset[k] = (2.0 * uniform() - 1.0) * get("offset_bound");

        // noise a clock: kT/C on both sides in both phases, ota1 white over the band (an estimate)
        input_sigma = $sqrt(4.0 * BOLTZMANN * get("kelvin") / c_dac_total
                            + get("ota1_noise_v2") * get("oversampling"));
        int2_sigma = $sqrt(4.0 * BOLTZMANN * get("kelvin") / c_s2);
        adder_sigma = $sqrt(2.0 * BOLTZMANN * get("kelvin") / get("adder_c_total"));

        out = $fopen(output_path, "w");
        if (out == 0)
            $fatal(1, "model: cannot write %s", output_path);
        $fdisplay(out, "level x1 x2 q u");

        x1 = 0.0;
        x2 = 0.0;
        for (int n = 0; n < clocks; n++) begin
            if (signal_cycles > 0)
                u = 10.0 ** (amplitude_dbfs / 20.0) * reference * $sin(TWO_PI * signal_cycles * (n % signal_period) / signal_period);
            else
                u = dc_input * reference;

            // adder and quantizer
            q = gain_u * u + gain_x1 * x1 + gain_x2 * x2 + adder_sigma * gauss();
            // the output is the thermometer code; the DAC feeds back its units as drawn
            level = -2.0;
            feedback = 0.0;
            for (int k = 0; k < 4; k++) begin
                decision[k] = q + offset[k] > threshold[k];
                level += decision[k];
                feedback += (decision[k] ? c_dac[k] : -c_dac[k]) / c_dac_total;
            end
            level = level / 2.0;

            // integrators
            sampled = u + input_sigma * gauss();
            x1_next = integrate(x1, c_dac_total / c_i1,
                                inverse_gain(ota1_gain_db, ota1_swing_db, x1),
                                (1.0 + step_error) * (sampled - reference * feedback));
            x2_next = integrate(x2, c_s2 / c_i2,
                                inverse_gain(ota2_gain_db, ota2_swing_db, x2),
                                x1 + int2_sigma * gauss());

            $fdisplay(out, "%.3f %.6e %.6e %.6e %.6e", level, x1, x2, q, u);
            x1 = x1_next;
            x2 = x2_next;
        end
        $fclose(out);
        $finish;
    end

endmodule
