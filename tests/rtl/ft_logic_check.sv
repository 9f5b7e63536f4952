// Logic check against the model
`timescale 1ns/1ps

module ft_logic_check;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  RESET_PERIODS = 4;

    // Largest |CODE - prediction| accepted, in LSB
    // Without calibration noise the worst code is 0.61 LSB off: the decoder's rounding and the copier
    // curvature that calibration leaves. The calibration input's frozen noise (0.41 LSB rms in each
    // calibration) reaches a code at the low end 1.75 times through calibration A and 0.75 times
    // through B, 0.78 LSB rms, so 3 LSB covers three sigma there. Over model seeds 1 to 100 the worst
    // code of a run was 2.61 LSB off.
    localparam real TOLERANCE = 3.0;

    // Conversions of each power-up
    localparam int SWEEP_CODES  = 520;
    localparam int CLAMP_CODES  = 20;
    localparam int REPEAT_CODES = 30;

    // Untrimmed codes of the sweep, inside the residue's range (S below 3 Iref/2 up to 1965 at tt)
    localparam real SWEEP_LOW  = -40.0;
    localparam real SWEEP_HIGH = 1930.0;

    // A normal power-up gives its first code 94 periods after the release, and each repeated
    // calibration pair adds 54.
    localparam int FIRST_CODE_PERIODS = 94;
    localparam int REPEAT_PERIODS     = 54;
    localparam int NEXT_CODE_LIMIT    = 40;

    // Coverage asked of the whole run
    localparam int CODE_BINS        = 16;
    localparam int TRIM_END_CODES   = 20;
    localparam int CLAMP_END_CODES  = 10;

    // Typical front end, in A
    localparam real IINP = 8.5544e-6;
    localparam real IINN = 4.8623e-6;
    localparam real IA   = 4.8355e-6;
    localparam real IB   = 4.8355e-6;
    localparam real I0   = 2.4209e-6;
    localparam real ICAL = 3.6289e-6;
    localparam real IOFF = 2.0290e-6;

    // Calibration A with ICAL 0.5 uA low decodes about 106 LSB below its nominal value, outside
    // the check's window of -24 LSB.
    localparam real BROKEN_ICAL_STEP = -0.5e-6;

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

    wire iin_on  = sw[5];
    wire ical_on = sw[3];

    int  failures = 0;
    int  checked = 0;
    int  clamped_low = 0, clamped_high = 0;
    int  trim_low = 0, trim_high = 0;
    int  bin_hits [CODE_BINS];
    real worst_error = 0.0;

    // Count a failure and say what it was
    task automatic fail(string message);
        failures++;
        if (failures <= 30)
            $display("FAIL %s", message);
        else if (failures == 31)
            $display("FAIL (further failures are counted, not printed)");
    endtask

    // Input of each conversion, set after the sample before it closes
    real  sampled [$];
    event sample_closed;
    int   ical_rises = 0;

    always @(negedge iin_on)
        if (rst_n === 1'b1) begin
            sampled.push_back(model.iinp);
            -> sample_closed;
        end

    always @(posedge ical_on)
        if (rst_n === 1'b1)
            ical_rises++;

    // Print the calibration streams and the first conversion's of each power-up
    string stream = "";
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

    // Untrimmed code and trim of conversion k, spread over the range in a scrambled order
    function automatic real target_code(int k);
        return SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * ((k * 97) % SWEEP_CODES) / (SWEEP_CODES - 1.0);
    endfunction

    function automatic int trim_for(int k);
        case (k % 8)
            0:       return -128;
            1:       return 127;
            default: return (k * 37) % 256 - 128;
        endcase
    endfunction

    // Clamp conversions sit near the ends with the trim pushing past them
    function automatic real clamp_code(int k);
        return (k % 2 == 0) ? 5.0 + 5.0 * k : 1925.0 + k;
    endfunction

    function automatic int clamp_trim(int k);
        return (k % 2 == 0) ? -128 : 127;
    endfunction

    // Input current that gives an untrimmed code at the typical front end
    function automatic real iinp_for(real target);
        return IINN + ICAL + (target / 1024.0 - 0.75) * (IA + IB) / 2.0;
    endfunction

    // Check one code against the model's prediction for its sampled input
    task automatic check_code(string name, int index);
        real iinp, r, raw, predicted, error;
        int  trim_value;
        string where;

        trim_value = $signed(trim);
        if (sampled.size() == 0) begin
            fail($sformatf("%s code %0d: a code came without a sampled input", name, index));
            return;
        end
        iinp      = sampled.pop_front();
        predicted = model.ideal_code(iinp, IINN, IA, IB, ICAL, IOFF, trim_value);
        r         = -0.25 + (2.0 * (iinp - IINN - IOFF) - 2.0 * (ICAL - IOFF)) / (IA + IB);
        raw       = 1024.0 + 1024.0 * r + trim_value;
        where     = $sformatf("%s code %0d: iinp %.5e A, TRIM %0d, CODE %0d, predicted %.2f",
                              name, index, iinp, trim_value, code, predicted);
        checked++;

        // Codes past either end must clamp exactly
        if (raw < -TOLERANCE) begin
            clamped_low++;
            if (code != 11'd0)
                fail({where, ", expected the clamp at 0"});
        end else if (raw > 2047.0 + TOLERANCE) begin
            clamped_high++;
            if (code != 11'd2047)
                fail({where, ", expected the clamp at 2047"});
        end else begin
            error = code - predicted;
            if (error < 0.0)
                error = -error;
            if (error > worst_error)
                worst_error = error;
            if (error > TOLERANCE)
                fail(where);
        end

        if (trim_value == -128)
            trim_low++;
        if (trim_value == 127)
            trim_high++;
        bin_hits[code * CODE_BINS / 2048]++;
    endtask

    // Wait for VALID with a limit in periods, false on a time-out
    task automatic wait_valid(int limit, output int periods, output logic found);
        periods = 0;
        found   = 1'b0;
        while (periods < limit) begin
            @(negedge clk);
            periods++;
            if (valid === 1'b1) begin
                found = 1'b1;
                return;
            end
            if (ready !== 1'b0 && rst_n === 1'b1)
                fail($sformatf("READY is %b %0d periods after the release, before the first code",
                               ready, periods));
        end
    endtask

    // Break the first calibration A by its input, or hold both comparators high through the first
    // calibration B
    localparam int NO_FAULT = 0, BROKEN_CAL_A = 1, STUCK_CAL_B = 2;

    task automatic break_calibration(int fault);
        if (fault == BROKEN_CAL_A) begin
            wait (ical_rises == 1);
            model.set_currents(model.iinp, IINN, IA, IB, I0, ICAL + BROKEN_ICAL_STEP, IOFF);
            @(negedge ical_on);
            model.set_currents(model.iinp, IINN, IA, IB, I0, ICAL, IOFF);
            $display("  calibration A sampled with ICAL %.3f uA", (ICAL + BROKEN_ICAL_STEP) * 1e6);
        end else if (fault == STUCK_CAL_B) begin
            wait (ical_rises == 2);
            force model.D_LO = 1'b1;
            force model.D_HI = 1'b1;
            repeat (26) @(negedge clk);
            release model.D_LO;
            release model.D_HI;
            $display("  comparators held high through calibration B");
        end
    endtask

    // Power up, check the calibration path, then check a schedule of codes
    task automatic power_up(string name, int fault, int pairs, int first, int codes, logic clamps);
        int   periods, expected_periods;
        logic found;

        // Set the first input and trim, then reset
        rst_n = 1'b0;
        model.set_currents(first == 0 ? IINP : iinp_for(target_code(first)), IINN, IA, IB, I0, ICAL, IOFF);
        trim = (first == 0) ? 8'd0 : 8'(trim_for(first));
        sampled.delete();
        repeat (RESET_PERIODS) @(negedge clk);
        ical_rises   = 0;
        show_streams = 1'b1;
        rst_n        = 1'b1;
        $display("logic: %s, reset released at %.2f us", name, $realtime / 1000.0);

        // Step the input after each sample
        fork
            begin : stepper
                for (int k = 1; k < codes + (clamps ? CLAMP_CODES : 0); k++) begin
                    @(sample_closed);
                    @(negedge clk);
                    if (k < codes)
                        model.set_currents(iinp_for(target_code(first + k)), IINN, IA, IB, I0, ICAL, IOFF);
                    else
                        model.set_currents(iinp_for(clamp_code(k - codes)), IINN, IA, IB, I0, ICAL, IOFF);
                end
            end
            begin : breaker
                break_calibration(fault);
            end
        join_none

        // Check the calibration pairs, the first code's time and READY
        expected_periods = FIRST_CODE_PERIODS + REPEAT_PERIODS * (pairs - 1);
        wait_valid(expected_periods + NEXT_CODE_LIMIT, periods, found);
        if (!found) begin
            fail($sformatf("%s: no code within %0d periods of the release", name, expected_periods + NEXT_CODE_LIMIT));
            disable fork;
            return;
        end
        if (periods != expected_periods)
            fail($sformatf("%s: first code %0d periods after the release, expected %0d", name, periods,
                           expected_periods));
        if (ical_rises != 2 * pairs)
            fail($sformatf("%s: %0d calibration pairs, expected %0d", name, ical_rises / 2, pairs));
        $display("logic: %s, first code %0d after %0d periods and %0d calibration pairs, READY %b",
                 name, code, periods, ical_rises / 2, ready);

        // Check every code and READY, changing the trim after each
        for (int k = 0; k < codes + (clamps ? CLAMP_CODES : 0); k++) begin
            if (k > 0) begin
                wait_code(name, found);
                if (!found) begin
                    disable fork;
                    return;
                end
            end
            if (ready !== 1'b1)
                fail($sformatf("%s code %0d: READY is %b", name, k, ready));
            check_code(name, k);
            if (k + 1 < codes)
                trim = 8'(trim_for(first + k + 1));
            else
                trim = 8'(clamp_trim(k + 1 - codes));
            if ((k + 1) % 100 == 0)
                $display("logic: %s, %0d codes, worst error %.2f LSB", name, k + 1, worst_error);
        end
        disable fork;
        $display("logic: %s done, %0d codes checked in all, %0d failures", name, checked, failures);
    endtask

    task automatic wait_code(string name, output logic found);
        int periods;
        periods = 0;
        found   = 1'b0;
        while (periods < NEXT_CODE_LIMIT) begin
            @(negedge clk);
            periods++;
            if (valid === 1'b1) begin
                found = 1'b1;
                return;
            end
        end
        fail($sformatf("%s: no code within %0d periods of the last", name, NEXT_CODE_LIMIT));
    endtask

    initial begin
        int bins_missed;

        wait (model.loaded === 1'b1);
        $display("logic: tolerance %.1f LSB", TOLERANCE);

        power_up("typical", NO_FAULT, 1, 0, SWEEP_CODES, 1'b1);
        power_up("calibration A rejected", BROKEN_CAL_A, 2, SWEEP_CODES, REPEAT_CODES, 1'b0);
        power_up("calibration B rejected", STUCK_CAL_B, 2, SWEEP_CODES + REPEAT_CODES, REPEAT_CODES, 1'b0);

        // Check the coverage of the whole run
        bins_missed = 0;
        foreach (bin_hits[k])
            if (bin_hits[k] == 0)
                bins_missed++;
        $display("logic: %0d of %0d code bins hit, TRIM -128 %0d and +127 %0d times, clamps at 0 %0d and 2047 %0d times",
                 CODE_BINS - bins_missed, CODE_BINS, trim_low, trim_high, clamped_low, clamped_high);
        $display("logic: worst error %.2f LSB against a tolerance of %.1f LSB", worst_error, TOLERANCE);
        if (bins_missed > 0)
            fail($sformatf("%0d code bins of %0d never hit", bins_missed, CODE_BINS));
        if (trim_low < TRIM_END_CODES || trim_high < TRIM_END_CODES)
            fail($sformatf("too few codes at the TRIM ends, %0d and %0d", trim_low, trim_high));
        if (clamped_low < CLAMP_END_CODES || clamped_high < CLAMP_END_CODES)
            fail($sformatf("too few clamped codes, %0d at 0 and %0d at 2047", clamped_low, clamped_high));

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
