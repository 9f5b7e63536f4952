// Case runner for the logic on the model
`timescale 1ns/1ps

module ft_model_run;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  RESET_PERIODS = 4;

    // Four calibration pairs and the first conversion take 256 periods after the release.
    localparam int  FIRST_CODE_LIMIT = 300;
    localparam int  NEXT_CODE_LIMIT  = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  trim = '0;
    logic [26:0] sw;
    logic        d_lo, d_hi;
    logic [10:0] code;
    logic        valid, ready;

    ft_logic dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .D_LO  (d_lo),
        .D_HI  (d_hi),
        .TRIM  (trim),
        .SW    (sw),
        .CODE  (code),
        .VALID (valid),
        .READY (ready)
    );

    ft_model model (
        .CLK  (clk),
        .SW   (sw),
        .D_LO (d_lo),
        .D_HI (d_hi)
    );

    always #(HALF_PERIOD) clk = !clk;

    wire iin_on = sw[5];

    // Input current of each conversion whose code is still to come
    real  sampled [$];
    real  sampled_at [$];
    real  last_sample_time;
    event sample_closed;

    always @(negedge iin_on)
        if (rst_n === 1'b1) begin
            sampled.push_back(model.iinp);
            sampled_at.push_back($realtime);
            -> sample_closed;
        end

    // Print the digit streams of the calibrations and of the first conversion after a release
    string stream = "";
    int    conversions_shown = 0;
    logic  show_streams = 1'b0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && dut.sequencer.digit_strobe === 1'b1) begin
            if (dut.sequencer.digit_index == 4'd0)
                stream = "";
            stream = {stream, dut.sequencer.digit_lo && dut.sequencer.digit_hi ? "2"
                            : dut.sequencer.digit_lo || dut.sequencer.digit_hi ? "1" : "0"};
            if (dut.sequencer.digit_index == 4'd12 && show_streams) begin
                if (dut.sequencer.digit_cal_a)
                    $display("  calibration A digits %s", stream);
                else if (dut.sequencer.digit_cal_b)
                    $display("  calibration B digits %s", stream);
                else begin
                    $display("  conversion digits %s", stream);
                    show_streams = 1'b0;
                end
            end
        end
    end

    // Reset, release between clock edges and wait for the first code
    task automatic power_up(string name);
        int periods;

        rst_n = 1'b0;
        sampled.delete();
        sampled_at.delete();
        repeat (RESET_PERIODS) @(negedge clk);
        show_streams = 1'b1;
        rst_n = 1'b1;
        $display("%s: reset released at %.2f us", name, $realtime / 1000.0);

        periods = 0;
        while (valid !== 1'b1) begin
            @(negedge clk);
            periods++;
            if (periods > FIRST_CODE_LIMIT)
                $fatal(1, "%s: no VALID within %0d periods of the release", name, FIRST_CODE_LIMIT);
        end
        $display("%s: first code after %0d periods", name, periods);
    endtask

    // Wait for the next code
    task automatic next_code(string name);
        int periods;

        periods = 0;
        do begin
            @(negedge clk);
            periods++;
            if (periods > NEXT_CODE_LIMIT)
                $fatal(1, "%s: no VALID within %0d periods of the last code", name, NEXT_CODE_LIMIT);
        end while (valid !== 1'b1);
    endtask

    // Predict the code of the conversion that has just ended from its sampled input
    task automatic predict(string name, output real iinp, output real predicted);
        if (sampled.size() == 0)
            $fatal(1, "%s: a code came without a sampled input", name);
        iinp             = sampled.pop_front();
        last_sample_time = sampled_at.pop_front();
        predicted = model.ideal_code(iinp, model.iinn, model.ia, model.ib, model.ical, model.ioff,
                                     $signed(trim));
    endtask

    // Run every case from a power-up
    task automatic run_case(string name, real iinp, iinn, ia, ib, i0, ical, ioff, int trim_value, int codes);
        real sampled_iinp, predicted;

        model.set_currents(iinp, iinn, ia, ib, i0, ical, ioff);
        trim = 8'(trim_value);
        power_up(name);
        for (int k = 0; k < codes; k++) begin
            if (k > 0)
                next_code(name);
            predict(name, sampled_iinp, predicted);
            $display("case %s code %0d predicted %.2f ready %0d", name, code, predicted, ready);
        end
    endtask

    // Power up on one set of currents, then read another with that calibration
    // A conversion under way when the currents change is not reported. The code reported is the
    // first whose input sample closed on the new currents.
    task automatic run_moved(string name, real iinp, iinn, ia, ib, i0, ical, ioff,
                             real read_iinp, read_iinn, read_ia, read_ib, read_i0, read_ical, read_ioff,
                             int trim_value);
        real sampled_iinp, predicted, moved_at;
        int  codes_after;

        model.set_currents(iinp, iinn, ia, ib, i0, ical, ioff);
        trim = 8'(trim_value);
        power_up(name);
        predict(name, sampled_iinp, predicted);

        // Change the currents on a falling edge, where the model memorizes nothing
        @(negedge clk);
        model.set_currents(read_iinp, read_iinn, read_ia, read_ib, read_i0, read_ical, read_ioff);
        moved_at    = $realtime;
        codes_after = 0;
        do begin
            next_code(name);
            predict(name, sampled_iinp, predicted);
            codes_after++;
            if (codes_after > 3)
                $fatal(1, "%s: no conversion sampled the new currents within three codes", name);
        end while (last_sample_time <= moved_at);
        $display("case %s code %0d predicted %.2f ready %0d", name, code, predicted, ready);
    endtask

    // Power up on the first case, then step iinp once a conversion
    task automatic run_ramp(string name, real iinp, iinn, ia, ib, i0, ical, ioff, int trim_value,
                            real start, stop, int count);
        real sampled_iinp, predicted, step, next_iinp;

        step = (count > 1) ? (stop - start) / (count - 1) : 0.0;
        model.set_currents(start, iinn, ia, ib, i0, ical, ioff);
        trim = 8'(trim_value);
        $display("ramp of iinp from %.6e to %.6e A over %0d conversions, currents of case %s",
                 start, stop, count, name);

        // Step iinp once each sample has closed
        fork
            begin : stepper
                for (int k = 1; k < count; k++) begin
                    @(sample_closed);
                    @(negedge clk);
                    next_iinp = start + step * k;
                    model.set_currents(next_iinp, iinn, ia, ib, i0, ical, ioff);
                end
            end
        join_none

        power_up("ramp");
        for (int k = 0; k < count; k++) begin
            if (k > 0)
                next_code("ramp");
            predict("ramp", sampled_iinp, predicted);
            $display("ramp %0d iinp %.6e code %0d predicted %.2f", k, sampled_iinp, code, predicted);
        end
        disable fork;
    endtask

    initial begin
        string path, line, name, text, ramp_text;
        int    file, fields, codes, number, cases, trim_value, count;
        real   iinp, iinn, ia, ib, i0, ical, ioff, start, stop;
        real   read_iinp, read_iinn, read_ia, read_ib, read_i0, read_ical, read_ioff;
        logic  ramp, moved;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no cases given (+cases=FILE)");
        codes = 1;
        if ($value$plusargs("codes=%d", codes) && codes < 1)
            $fatal(1, "+codes=%0d asks for no code", codes);
        moved = $test$plusargs("moved");
        ramp = 1'b0;
        if ($value$plusargs("ramp=%s", ramp_text)) begin
            if ($sscanf(ramp_text, "%f,%f,%d", start, stop, count) != 3 || count < 1)
                $fatal(1, "+ramp=%s is not START,STOP,COUNT", ramp_text);
            ramp = 1'b1;
        end

        // Wait for the model's parameters
        wait (model.loaded === 1'b1);

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the cases in '%s'", path);

        number = 0;
        cases  = 0;
        while ($fgets(line, file)) begin
            number++;
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name == "" || name[0] == "#")
                continue;

            // Read name, seven currents (seven more to read under +moved) and the trim
            text = "";
            if (moved) begin
                fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %d %s", name,
                                 iinp, iinn, ia, ib, i0, ical, ioff, read_iinp, read_iinn, read_ia,
                                 read_ib, read_i0, read_ical, read_ioff, trim_value, text);
                if (fields != 16)
                    $fatal(1, "%s line %0d is not 'name, seven power-up currents, seven read currents, trim': %s",
                           path, number, line);
            end else begin
                fields = $sscanf(line, "%s %f %f %f %f %f %f %f %d %s", name, iinp, iinn, ia, ib, i0, ical,
                                 ioff, trim_value, text);
                if (fields != 9)
                    $fatal(1, "%s line %0d is not 'name iinp iinn ia ib i0 ical ioff trim': %s", path, number, line);
            end
            if (trim_value < -128 || trim_value > 127)
                $fatal(1, "%s line %0d: trim %0d is outside -128 to 127", path, number, trim_value);
            cases++;

            if (ramp) begin
                run_ramp(name, iinp, iinn, ia, ib, i0, ical, ioff, trim_value, start, stop, count);
                break;
            end
            if (moved)
                run_moved(name, iinp, iinn, ia, ib, i0, ical, ioff, read_iinp, read_iinn, read_ia, read_ib,
                          read_i0, read_ical, read_ioff, trim_value);
            else
                run_case(name, iinp, iinn, ia, ib, i0, ical, ioff, trim_value, codes);
        end
        $fclose(file);

        if (cases == 0)
            $fatal(1, "%s holds no case", path);
        $display("ft_model_run: done at %.2f us", $realtime / 1000.0);
        $finish;
    end

endmodule
