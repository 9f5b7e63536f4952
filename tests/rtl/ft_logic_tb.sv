// Logic testbench on a behavioural residue loop
`timescale 1ns/1ps

module ft_logic_tb;

    localparam real HALF_PERIOD   = 250.0;
    localparam int  CODES_PER_RUN = 260;
    localparam int  CLAMP_CASES   = 4;
    localparam int  RUNS          = 2;
    localparam int  WAIT_LIMIT    = 300 * 27;

    // The runs' copier gain error sits inside the calibration check's radix window (2^-6). The
    // stress loops' 2 % lies outside it, so the check must reject them at every repeat, while
    // the codes that follow stay within the tolerance.
    localparam real GAIN_ERROR        = 0.010;
    localparam real STRESS_GAIN_ERROR = 0.020;

    // Stream cases from tests/cases
    localparam int  MAX_PAIRS   = 4;
    localparam int  CASE_CODES  = 12;
    localparam int  CASE_LIMIT  = (10 + 27 * (2 * MAX_PAIRS + CASE_CODES + 2)) * 2;
    localparam real FIRST_CODE_AFTER_RELEASE = 47000.0;
    localparam real REPEAT_TIME              = 27000.0;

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

    // Stream case state
    logic    expect_ready = 1'b1;
    int      code_mode = 0;
    int      expected_first_code = 0;
    int      case_first_code = -1;
    realtime case_first_valid = 0.0;
    string   override_a [MAX_PAIRS];
    string   override_b [MAX_PAIRS];
    string   override_t = "";
    string   case_streams [2 * MAX_PAIRS + 1];
    string   stream_now = "";
    string   conversions = "";
    int      conversion_period = 0;
    int      count_a = 0, count_b = 0, count_t = 0;
    logic    ioff_was_on = 1'b0;
    int      stream_cases = 0;
    int      stream_case_failures = 0;
    int      good_rejected = 0;
    int      broken_accepted = 0;
    int      repeats_checked = 0;
    int      codes_with_ready_low = 0;

    localparam int CODES_FROM_LOOP = 0, CODES_UNCHECKED = 1, CODE_GIVEN = 2;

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
        real sign, gain_error;
        sign         = (index % 2 == 0) ? 1.0 : -1.0;
        gain_error   = (index >= 2) ? STRESS_GAIN_ERROR : GAIN_ERROR;
        gain         = 1.0 + sign * gain_error;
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

            // Name each conversion as it starts and pick its digit stream
            // The first two periods sample, with IIN for a temperature conversion and I_A into
            // B1 for calibration B.
            if (ioff_on && !ioff_was_on) begin
                conversion_period = 0;
                stream_now = "";
                if (iin_on) begin
                    count_t++;
                    if (count_t == 1) begin
                        conversions = {conversions, "T"};
                        stream_now  = override_t;
                    end
                end else if (ia_b) begin
                    count_b++;
                    conversions = {conversions, "B"};
                    if (count_b <= MAX_PAIRS)
                        stream_now = override_b[count_b - 1];
                end else begin
                    count_a++;
                    conversions = {conversions, "A"};
                    if (count_a <= MAX_PAIRS)
                        stream_now = override_a[count_a - 1];
                end
            end else begin
                conversion_period++;
            end
            ioff_was_on = ioff_on;

            // Decide from the idle copier's replica, or play the case's stream
            seen_current = 0.0;
            if (rpa)
                seen_current = replica_gain * held[A1];
            else if (rpb)
                seen_current = replica_gain * held[B1];
            d_lo <= seen_current >= level_lo;
            d_hi <= seen_current >= level_hi;
            if (stream_now.len() == 13 && conversion_period % 2 == 1 && conversion_period < 26) begin
                int digit;
                digit = stream_now[conversion_period / 2] - "0";
                d_lo <= digit >= 1;
                d_hi <= digit >= 2;
            end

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
            if (ready !== (first_code_seen && expect_ready) &&
                !(valid === 1'b1 && !first_code_seen && expect_ready)) begin
                failures++;
                if (failures <= 10)
                    $display("READY is %b at %.2f us, first code seen %b",
                             ready, $realtime / 1000.0, first_code_seen);
            end

            if (valid === 1'b1) begin
                if (!first_code_seen) begin
                    case_first_valid = $realtime;
                    case_first_code  = int'(code);
                end
                if (!expect_ready && ready === 1'b0)
                    codes_with_ready_low++;
            end

            if (valid === 1'b1 && code_mode != CODES_FROM_LOOP) begin
                first_code_seen = 1'b1;
                seen++;
            end else if (valid === 1'b1) begin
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

    // Reset the bookkeeping of a run or case
    task automatic start_run();
        started         = 0;
        seen            = 0;
        worst           = 0;
        iin_was_on      = 1'b0;
        valid_was_high  = 1'b0;
        first_code_seen = 1'b0;
        ioff_was_on     = 1'b0;
        stream_now      = "";
        conversions     = "";
        count_a         = 0;
        count_b         = 0;
        count_t         = 0;
        case_first_code = -1;
        case_first_valid = 0.0;
        trim            = 8'(trim_for(0));
    endtask

    // Play one case of tests/cases: calibration streams, the expected pairs, READY and codes
    // A "-" in place of a stream lets the behavioural loop make that conversion's digits.
    task automatic run_case(string name, int loop, int pairs, int ready_expected, string code_rule);
        string   expected_conversions;
        realtime release_time, expected_time;
        int      periods, errors_before, case_errors;
        logic    was_accepted;
        string   verdict;

        configure(loop);
        start_run();
        for (int i = 0; i < 2 * MAX_PAIRS + 1; i++)
            if (case_streams[i] == "-")
                case_streams[i] = "";
        for (int i = 0; i < MAX_PAIRS; i++) begin
            override_a[i] = case_streams[2 * i];
            override_b[i] = case_streams[2 * i + 1];
        end
        override_t = case_streams[2 * MAX_PAIRS];
        expect_ready = ready_expected != 0;
        if (code_rule == "loop") begin
            code_mode = CODES_FROM_LOOP;
        end else if (code_rule == "none") begin
            code_mode = CODES_UNCHECKED;
        end else begin
            code_mode = CODE_GIVEN;
            expected_first_code = code_rule.atoi();
        end
        if (code_mode != CODES_FROM_LOOP)
            trim = '0;
        errors_before = failures;

        // Reset, and release between clock edges as in the first run
        rst_n = 1'b0;
        #2000.0;
        @(negedge clk);
        rst_n   = 1'b1;
        release_time = $realtime;

        // Wait for the case's codes
        periods = 0;
        while (seen < CASE_CODES && periods < CASE_LIMIT) begin
            @(posedge clk);
            periods++;
        end
        @(negedge clk);

        // Check the calibrations that ran, the first code's time and value
        expected_conversions = "";
        for (int i = 0; i < pairs; i++)
            expected_conversions = {expected_conversions, "AB"};
        expected_conversions = {expected_conversions, "T"};
        if (conversions != expected_conversions) begin
            failures++;
            $display("case %s: conversions %s, expected %s", name, conversions, expected_conversions);
        end
        expected_time = release_time + FIRST_CODE_AFTER_RELEASE + REPEAT_TIME * (pairs - 1);
        if (seen < CASE_CODES || case_first_valid != expected_time) begin
            failures++;
            $display("case %s: %0d codes, first at %.2f us after release, expected %.2f us", name, seen,
                     (case_first_valid - release_time) / 1000.0, (expected_time - release_time) / 1000.0);
        end
        if (code_mode == CODE_GIVEN && case_first_code != expected_first_code) begin
            failures++;
            $display("case %s: first code %0d, expected %0d", name, case_first_code, expected_first_code);
        end
        if (pairs > 1)
            repeats_checked += pairs - 1;

        // Count rejections against the case's intent
        was_accepted = (count_a == 1 && count_b == 1 && ready === 1'b1);
        if (ready_expected != 0 && pairs == 1 && !was_accepted)
            good_rejected++;
        if (pairs > 1 && count_a == 1 && count_b == 1)
            broken_accepted++;

        case_errors = failures - errors_before;
        stream_cases++;
        if (case_errors > 0)
            stream_case_failures++;
        verdict = (case_errors > 0) ? "failed" : "passed";
        $display("case %s: conversions %s, first code %0d at %.2f us after release, READY %b, %s",
                 name, conversions, case_first_code, (case_first_valid - release_time) / 1000.0, ready,
                 verdict);

        // Clear the overrides for what follows
        for (int i = 0; i < MAX_PAIRS; i++) begin
            override_a[i] = "";
            override_b[i] = "";
        end
        override_t   = "";
        expect_ready = 1'b1;
        code_mode    = CODES_FROM_LOOP;
    endtask

    function automatic logic streams_readable();
        string stream;
        logic  readable;
        readable = 1'b1;
        for (int i = 0; i < 2 * MAX_PAIRS + 1; i++) begin
            stream = case_streams[i];
            if (stream != "-") begin
                if (stream.len() != 13)
                    readable = 1'b0;
                else
                    for (int k = 0; k < 13; k++)
                        if (stream[k] < "0" || stream[k] > "2")
                            readable = 1'b0;
            end
        end
        return readable;
    endfunction

    // Read the cases, one a line: name, loop, pairs, READY, code rule and nine streams
    task automatic run_cases(string path);
        int    file, fields;
        string line, name, code_rule;
        string a1, b1, a2, b2, a3, b3, a4, b4, t1;
        int    loop, pairs, ready_expected;

        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("cannot read the stream cases in '%s'", path);
            return;
        end
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%s %d %d %d %s %s %s %s %s %s %s %s %s %s", name, loop, pairs,
                             ready_expected, code_rule, a1, b1, a2, b2, a3, b3, a4, b4, t1);
            if (fields != 14) begin
                failures++;
                $display("garbled case line: %s", line);
                continue;
            end
            case_streams = '{a1, b1, a2, b2, a3, b3, a4, b4, t1};
            if (!streams_readable()) begin
                failures++;
                $display("case %s: a stream is neither - nor 13 digits of 0 to 2", name);
                continue;
            end
            run_case(name, loop, pairs, ready_expected, code_rule);
        end
        $fclose(file);
    endtask

    initial begin
        string cases_path;

        for (run = 0; run < RUNS; run++) begin
            int periods;

            // Reset and recalibrate with this run's loop
            configure(run);
            start_run();
            rst_n = 1'b0;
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

        // Play the calibration stream cases
        if (!$value$plusargs("cases=%s", cases_path)) begin
            failures++;
            $display("no stream cases given (+cases=FILE)");
        end else begin
            run_cases(cases_path);
        end

        failures += sequence_errors;
        $display("worst_exact_error_lsb = %.3f", worst_exact);
        $display("sequence_errors = %0d", sequence_errors);
        $display("stream_cases = %0d", stream_cases);
        $display("stream_case_failures = %0d", stream_case_failures);
        $display("good_rejected = %0d", good_rejected);
        $display("broken_accepted = %0d", broken_accepted);
        $display("repeats_checked = %0d", repeats_checked);
        $display("codes_with_ready_low = %0d", codes_with_ready_low);
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "logic testbench failed");
        $finish;
    end

endmodule
