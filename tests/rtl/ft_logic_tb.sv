// Logic testbench on a behavioural residue loop
`timescale 1ns/1ps

module ft_logic_tb;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  CODES_PER_RUN = 260;
    localparam int  CLAMP_CASES   = 4;
    localparam int  RUNS          = 2;
    localparam int  WAIT_LIMIT    = 300 * 27;

    // The loop's copier gain error sits inside the calibration check's radix window (2^-7).
    localparam real GAIN_ERROR = 0.005;

    // The expectation rounds the exact ratio while the decoder rounds its own first-order
    // estimate, so the two can differ by one LSB even when the estimate is within half an LSB.
    localparam int  TOLERANCE = 1;

    localparam int A1 = 0, A2 = 1, B1 = 2, B2 = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        d_lo = 1'b0, d_hi = 1'b0;
    logic [7:0]  trim = '0;
    logic [26:0] sw;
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

    always #(HALF_PERIOD) clk = !clk;

    // Name the switch bits
    wire rec_a   = sw[26], rec_b   = sw[25];
    wire mem_a1  = sw[24], mem_a2  = sw[23], mem_b1  = sw[22], mem_b2  = sw[21];
    wire send_a1 = sw[20], send_a2 = sw[19], send_b1 = sw[18], send_b2 = sw[17];
    wire rpa     = sw[16], rpb     = sw[15];
    wire ia_a    = sw[14], ia_b    = sw[13], ia_d    = sw[12];
    wire ib_a    = sw[11], ib_b    = sw[10], ib_d    = sw[9];
    wire i0_a    = sw[8],  i0_b    = sw[7],  i0_d    = sw[6];
    wire iin_on  = sw[5],  iin_d   = sw[4];
    wire ical_on = sw[3],  ical_d  = sw[2];
    wire ioff_on = sw[1],  ioff_d  = sw[0];

    // Loop parameters of the current run, in units of the nominal Iref
    real gain;
    real offset [4];
    real i_a, i_b, i0_to_a, i0_to_b, i_off, i_cal;
    real level_lo, level_hi, replica_gain;
    real held [4];
    real i_in;

    // Run bookkeeping
    int    run;
    int    started, seen;
    real   run_d [CODES_PER_RUN + CLAMP_CASES];
    int    worst;
    real   worst_exact = 0.0;
    int    checked = 0;
    int    failures = 0;
    int    sequence_errors = 0;
    logic  iin_was_on, valid_was_high, first_code_seen;
    realtime first_valid_time;

    function automatic real input_ratio(int index);
        if (index < CODES_PER_RUN)
            return 0.12 + 0.76 * ((index * 97) % CODES_PER_RUN) / (CODES_PER_RUN - 1.0);
        return (index % 2 == 0) ? 0.02 : 0.98;
    endfunction

    function automatic int trim_for(int index);
        if (index < CODES_PER_RUN)
            return (index * 37) % 256 - 128;
        return (index % 2 == 0) ? -128 : 127;
    endfunction

    // The calibration input's own error shifts every code alike, and the one-point trim
    // removes it in the product, so it is part of the expectation here.
    function automatic real exact_code(real ratio);
        real unit;
        unit = i_a + i_b;
        return 2048.0 * (ratio + (0.375 * unit - i_cal) / unit);
    endfunction

    function automatic int expected_code(real ratio, int trim_value);
        int value;
        value = $rtoi($floor(exact_code(ratio) + 0.5)) + trim_value;
        if (value < 0) value = 0;
        if (value > 2047) value = 2047;
        return value;
    endfunction

    // Set the mismatch of one run
    task automatic configure(int index);
        real sign;
        sign         = (index == 0) ? 1.0 : -1.0;
        gain         = 1.0 + sign * GAIN_ERROR;
        offset[A1]   = sign * 0.005;
        offset[A2]   = -sign * 0.005;
        offset[B1]   = sign * 0.005;
        offset[B2]   = sign * 0.005;
        i_a          = 0.5 * (1.0 + sign * 0.003);
        i_b          = 0.5 * (1.0 - sign * 0.002);
        i0_to_a      = 0.25 * (1.0 + sign * 0.002);
        i0_to_b      = 0.25 * (1.0 - sign * 0.003);
        i_off        = 0.25 * (1.0 + sign * 0.004);
        i_cal        = 0.375 * (1.0 - sign * 0.003);
        level_lo     = 0.25 + sign * 0.010;
        level_hi     = 0.75 - sign * 0.008;
        replica_gain = 2.0 * (1.0 + sign * 0.003);
        i_in         = 0.0;
        for (int c = 0; c < 4; c++)
            held[c] = 0.0;
        for (int i = 0; i < CODES_PER_RUN + CLAMP_CASES; i++)
            run_d[i] = input_ratio(i);
    endtask

    // Check that every group has exactly one path
    // A pair that recovers memorizes on a free bus, and only then may both pairs memorize.
    task automatic check_switches();
        logic mem_a, mem_b, bus_a_free, bus_b_free;
        mem_a      = mem_a1 || mem_a2;
        mem_b      = mem_b1 || mem_b2;
        bus_a_free = !(ia_a || ib_a || i0_a || send_b1 || send_b2);
        bus_b_free = !(ia_b || ib_b || i0_b || iin_on || ical_on || ioff_on || send_a1 || send_a2);
        if (ia_a + ia_b + ia_d != 1 || ib_a + ib_b + ib_d != 1 || i0_a + i0_b + i0_d != 1 ||
            iin_on + iin_d != 1 || ical_on + ical_d != 1 || ioff_on + ioff_d != 1 ||
            mem_a1 + mem_a2 > 1 || mem_b1 + mem_b2 > 1 ||
            (rec_a && !(mem_a && bus_a_free)) || (rec_b && !(mem_b && bus_b_free)) ||
            (mem_a && mem_b && !(rec_a || rec_b)) || (rpa && rpb) ||
            ((mem_a1 || mem_a2) && (send_a1 || send_a2)) ||
            ((mem_b1 || mem_b2) && (send_b1 || send_b2))) begin
            sequence_errors++;
            if (sequence_errors <= 5)
                $display("sequence error at %.2f us: SW = %b", $realtime / 1000.0, sw);
        end
    endtask

    // Run the residue loop in the middle of each period
    always @(negedge clk) begin : residue_loop
        real seen_current, into_a, into_b;

        if (rst_n === 1'b1) begin
            check_switches();

            // Start a temperature conversion with the next input
            if (iin_on && !iin_was_on) begin
                i_in = run_d[started % (CODES_PER_RUN + CLAMP_CASES)] * (i_a + i_b);
                started++;
            end
            iin_was_on = iin_on;

            // Decide from the idle copier's replica
            seen_current = 0.0;
            if (rpa)
                seen_current = replica_gain * held[A1];
            else if (rpb)
                seen_current = replica_gain * held[B1];
            d_lo <= seen_current >= level_lo;
            d_hi <= seen_current >= level_hi;

            // Sum each bus and memorize
            into_a = (ia_a ? i_a : 0.0) + (ib_a ? i_b : 0.0) + (i0_a ? i0_to_a : 0.0)
                   - (send_b1 ? gain * held[B1] + offset[B1] : 0.0)
                   - (send_b2 ? gain * held[B2] + offset[B2] : 0.0);
            into_b = (ia_b ? i_a : 0.0) + (ib_b ? i_b : 0.0) + (i0_b ? i0_to_b : 0.0)
                   + (iin_on ? i_in : 0.0) + (ical_on ? i_cal : 0.0) - (ioff_on ? i_off : 0.0)
                   - (send_a1 ? gain * held[A1] + offset[A1] : 0.0)
                   - (send_a2 ? gain * held[A2] + offset[A2] : 0.0);
            if (mem_a1) held[A1] = into_a;
            if (mem_a2) held[A2] = into_a;
            if (mem_b1) held[B1] = into_b;
            if (mem_b2) held[B2] = into_b;
        end
    end

    // Check each code against the loop's input
    always @(negedge clk) begin : code_check
        int  expected, error;
        real exact_error;

        if (rst_n === 1'b1) begin
            if (valid === 1'b1 && valid_was_high === 1'b1) begin
                failures++;
                $display("VALID high for more than one period at %.2f us", $realtime / 1000.0);
            end
            if (ready !== first_code_seen && !(valid === 1'b1 && !first_code_seen)) begin
                failures++;
                $display("READY is %b at %.2f us, first code seen %b",
                         ready, $realtime / 1000.0, first_code_seen);
            end

            if (valid === 1'b1) begin
                if (!first_code_seen && run == 0)
                    first_valid_time = $realtime;
                first_code_seen = 1'b1;
                expected = expected_code(run_d[seen], $signed(trim));
                error    = int'(code) - expected;
                if (error < 0) error = -error;
                if (error > worst) worst = error;
                if (expected > 0 && expected < 2047) begin
                    exact_error = int'(code) - $signed(trim) - exact_code(run_d[seen]);
                    if (exact_error < 0.0) exact_error = -exact_error;
                    if (exact_error > worst_exact) worst_exact = exact_error;
                end
                checked++;
                if (error > TOLERANCE) begin
                    failures++;
                    if (failures <= 10)
                        $display("code %0d: D = %.4f, TRIM = %0d, CODE = %0d, expected %0d",
                                 seen, run_d[seen], $signed(trim), code, expected);
                end
                seen++;
                trim = 8'(trim_for(seen));
                if (seen % 50 == 0)
                    $display("run %0d: %0d codes, worst error %0d LSB", run + 1, seen, worst);
            end
            valid_was_high = valid;
        end
    end

    initial begin
        for (run = 0; run < RUNS; run++) begin
            int periods;

            // Reset and recalibrate with this run's loop
            configure(run);
            started         = 0;
            seen            = 0;
            worst           = 0;
            iin_was_on      = 1'b0;
            valid_was_high  = 1'b0;
            first_code_seen = 1'b0;
            trim            = 8'(trim_for(0));
            rst_n           = 1'b0;
            if (run == 0)
                #10000.0;
            else
                #2000.0;
            rst_n = 1'b1;
            $display("run %0d: gain error %.1f%%, reset released at %.1f us",
                     run + 1, (gain - 1.0) * 100.0, $realtime / 1000.0);

            // Wait for every code of the run
            periods = 0;
            while (seen < CODES_PER_RUN + CLAMP_CASES && periods < WAIT_LIMIT) begin
                @(posedge clk);
                periods++;
            end
            if (seen < CODES_PER_RUN + CLAMP_CASES) begin
                failures++;
                $display("run %0d: only %0d codes within %0d periods", run + 1, seen, WAIT_LIMIT);
            end
            $display("run %0d: %0d codes, worst error %0d LSB", run + 1, seen, worst);
            @(posedge clk);
        end

        // Report the first code after a 10 us supply ramp
        $display("first_valid_us = %.2f", first_valid_time / 1000.0);
        if (first_valid_time == 0.0 || first_valid_time >= 60000.0) begin
            failures++;
            $display("first code not within 60 us");
        end

        failures += sequence_errors;
        $display("worst_exact_error_lsb = %.3f", worst_exact);
        $display("sequence_errors = %0d", sequence_errors);
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "logic testbench failed");
        $finish;
    end

endmodule
