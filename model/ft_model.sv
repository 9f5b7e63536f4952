// Real-number model of the analog core
`timescale 1ns/1ps

module ft_model #(
    parameter int SEED = 1
) (
    input  logic        CLK,
    input  logic [26:0] SW,
    output logic        D_LO,
    output logic        D_HI
);

    localparam int MAX_POINTS = 16;

    // Switch controls as ft_sequencer packs them
    typedef struct packed {
        logic rec_a, rec_b;
        logic mem_a1, mem_a2, mem_b1, mem_b2;
        logic send_a1, send_a2, send_b1, send_b2;
        logic rpa, rpb;
        logic ia_a, ia_b, ia_d;
        logic ib_a, ib_b, ib_d;
        logic i0_a, i0_b, i0_d;
        logic iin, iin_d;
        logic ical_on, ical_d;
        logic ioff_on, ioff_d;
    } switches_t;

    switches_t s;
    assign s = SW;

    // Front-end currents, in amperes
    real iinp, iinn, ia, ib, i0, ical, ioff;

    // Comparators and copiers
    real level_lo, level_hi, replica_ratio, replica_kick;
    real settle, cal_noise;
    int  error_points;
    real error_x [MAX_POINTS];
    real error_e [MAX_POINTS];

    // Held currents and the calibration input's frozen error
    real  a1 = 0.0, a2 = 0.0, b1 = 0.0, b2 = 0.0;
    real  cal_error = 0.0;
    real  bus_a, bus_b, seen;
    int   seed;
    logic ical_was_on = 1'b0;
    logic loaded = 1'b0;

    // Parameters as read, name by name
    string parameter_names [$];
    real   parameter_values [$];

    // Copier error e(x), linear between the table's points and beyond its ends
    function automatic real copier_error(real x);
        int k;
        k = 0;
        while (k < error_points - 2 && x > error_x[k + 1])
            k++;
        return error_e[k] + (error_e[k + 1] - error_e[k]) * (x - error_x[k])
                          / (error_x[k + 1] - error_x[k]);
    endfunction

    // Current that a sending copier takes from the other bus
    function automatic real sent(real held);
        return held + copier_error(held);
    endfunction

    // Memorize a bus current, keeping the settling residue of the old value
    function automatic real memorize(real held, real x);
        return x + settle * (held - x);
    endfunction

    // Draw one normal value (Box-Muller on $random)
    function automatic real normal();
        logic [31:0] bits;
        real         u1, u2;
        bits = $random(seed);
        u1   = (real'(bits) + 0.5) / 4294967296.0;
        bits = $random(seed);
        u2   = (real'(bits) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Ideal calibrated code of scripts/measure.py, clamped as the decoder clamps
    function automatic real ideal_code(real iinp, iinn, ia, ib, ical, ioff, int trim);
        real r, code;
        r    = -0.25 + (2.0 * (iinp - iinn - ioff) - 2.0 * (ical - ioff)) / (ia + ib);
        code = 1024.0 + 1024.0 * r + trim;
        if (code < 0.0)
            code = 0.0;
        if (code > 2047.0)
            code = 2047.0;
        return code;
    endfunction

    function automatic real predicted_code(int trim);
        return ideal_code(iinp, iinn, ia, ib, ical, ioff, trim);
    endfunction

    // Set the front-end currents, for example between conversions
    task automatic set_currents(real new_iinp, new_iinn, new_ia, new_ib, new_i0, new_ical, new_ioff);
        iinp = new_iinp;
        iinn = new_iinn;
        ia   = new_ia;
        ib   = new_ib;
        i0   = new_i0;
        ical = new_ical;
        ioff = new_ioff;
    endtask

    // Read the parameter file named by +model_params
    task automatic load_parameters();
        string path, line, name, text;
        real   value;
        int    file, fields, number;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "ft_model: no parameter file given (+model_params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ft_model: cannot read the parameter file '%s'", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;

            // Drop comments and blank lines
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name == "")
                continue;

            // Take one name and one number a line
            text   = "";
            fields = $sscanf(line, "%s %f %s", name, value, text);
            if (fields != 2)
                $fatal(1, "ft_model: %s line %0d is not 'name value': %s", path, number, line);
            foreach (parameter_names[k])
                if (parameter_names[k] == name)
                    $fatal(1, "ft_model: %s gives '%s' twice", path, name);
            parameter_names.push_back(name);
            parameter_values.push_back(value);
        end
        $fclose(file);

        iinp          = parameter_value(path, "iinp");
        iinn          = parameter_value(path, "iinn");
        ia            = parameter_value(path, "ia");
        ib            = parameter_value(path, "ib");
        i0            = parameter_value(path, "i0");
        ical          = parameter_value(path, "ical");
        ioff          = parameter_value(path, "ioff");
        level_lo      = parameter_value(path, "level_lo");
        level_hi      = parameter_value(path, "level_hi");
        replica_ratio = parameter_value(path, "replica_ratio");
        replica_kick  = parameter_value(path, "replica_kick");
        settle        = parameter_value(path, "settle");
        cal_noise     = parameter_value(path, "cal_noise");

        // Read the copier error table, rising in x
        value        = parameter_value(path, "error_points");
        error_points = $rtoi(value);
        if (real'(error_points) != value || error_points < 2 || error_points > MAX_POINTS)
            $fatal(1, "ft_model: error_points is %g, not a count from 2 to %0d", value, MAX_POINTS);
        for (int k = 0; k < error_points; k++) begin
            error_x[k] = parameter_value(path, $sformatf("error_x_%0d", k));
            error_e[k] = parameter_value(path, $sformatf("error_e_%0d", k));
            if (k > 0 && error_x[k] <= error_x[k - 1])
                $fatal(1, "ft_model: error_x_%0d does not rise above error_x_%0d", k, k - 1);
        end
        foreach (parameter_names[k])
            if (!known_name(parameter_names[k]))
                $fatal(1, "ft_model: %s gives an unknown name '%s'", path, parameter_names[k]);

        $display("ft_model: parameters from %s, Iref %.4f uA, %0d copier error points, seed %0d",
                 path, (ia + ib) * 1e6, error_points, seed);
    endtask

    function automatic real parameter_value(string path, string name);
        foreach (parameter_names[k])
            if (parameter_names[k] == name)
                return parameter_values[k];
        $fatal(1, "ft_model: %s has no '%s'", path, name);
        return 0.0;
    endfunction

    function automatic logic known_name(string name);
        string fixed [14] = '{"iinp", "iinn", "ia", "ib", "i0", "ical", "ioff", "level_lo", "level_hi",
                              "replica_ratio", "replica_kick", "settle", "cal_noise", "error_points"};
        foreach (fixed[k])
            if (fixed[k] == name)
                return 1'b1;
        for (int k = 0; k < error_points; k++)
            if (name == $sformatf("error_x_%0d", k) || name == $sformatf("error_e_%0d", k))
                return 1'b1;
        return 1'b0;
    endfunction

    initial begin
        D_LO = 1'b0;
        D_HI = 1'b0;
        seed = SEED;
        void'($value$plusargs("model_seed=%d", seed));
        load_parameters();
        loaded = 1'b1;
    end

    // Close each period on the rising edge, with the switches that it had
    // The logic's new switches arrive in the same time step, after this block has read SW.
    always @(posedge CLK) begin
        if (loaded) begin
            if ($isunknown(SW))
                $fatal(1, "ft_model: unknown switches %b at %.1f ns", SW, $realtime);

            // Draw the calibration input's error as it is switched on
            if (s.ical_on && !ical_was_on)
                cal_error = cal_noise * normal();
            ical_was_on = s.ical_on;

            // Sum each bus
            // rec_a and rec_b switch the recovery sinks of a precharge, which carry no signal.
            bus_a = (s.ia_a ? ia : 0.0) + (s.ib_a ? ib : 0.0) + (s.i0_a ? i0 : 0.0)
                  - (s.send_b1 ? sent(b1) : 0.0) - (s.send_b2 ? sent(b2) : 0.0);
            bus_b = (s.iin ? iinp - iinn : 0.0) + (s.ical_on ? ical + cal_error : 0.0)
                  - (s.ioff_on ? ioff : 0.0)
                  + (s.ia_b ? ia : 0.0) + (s.ib_b ? ib : 0.0) + (s.i0_b ? i0 : 0.0)
                  - (s.send_a1 ? sent(a1) : 0.0) - (s.send_a2 ? sent(a2) : 0.0);

            // Memorize
            if (s.mem_a1) a1 = memorize(a1, bus_a);
            if (s.mem_a2) a2 = memorize(a2, bus_a);
            if (s.mem_b1) b1 = memorize(b1, bus_b);
            if (s.mem_b2) b2 = memorize(b2, bus_b);
        end
    end

    // Decide on the falling edge and latch until the next one
    always @(negedge CLK) begin
        if (loaded) begin
            seen = replica_kick + replica_ratio * ((s.rpa ? a1 : 0.0) + (s.rpb ? b1 : 0.0));
            D_LO <= seen >= level_lo;
            D_HI <= seen >= level_hi;
        end
    end

endmodule
