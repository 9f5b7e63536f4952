// Calibration check
`timescale 1ns/1ps

module ft_calibration_check (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               digit_strobe,
    input  logic [3:0]         digit_index,
    input  logic signed [15:0] term0,
    input  logic               digit_cal_a,
    input  logic               digit_cal_b,
    input  logic signed [15:0] v0_sum,
    input  logic signed [17:0] v1_sum,
    input  logic signed [15:0] v0_a,
    input  logic signed [17:0] v1_a,
    output logic               repeat_calibration,
    output logic               accepted
);

    // Three repeats cost 81 us. A fault that survives three fresh calibration pairs is not a
    // power-up transient, and more repeats would only delay the first code.
    localparam int REPEATS = 3;

    // A residue out of range alternates between the raw extremes, which is one sign once odd steps
    // are negated. Raw runs of 2 or 0 are left to the windows, because the residue can hold them
    // in range near 5/6 and 1/6 of Iref. Calibration A of the whole bench ended in 000000 at slow and
    // in 22222 at fast before the mirror's l=1 cascodes, and both converted correctly.
    localparam int ESCAPE_RUN = 4;

    // Windows from doc/calibration_check.rst: calibration A's offset from its nominal value,
    // calibration B against A less one unit, both in LSB, and the radix error as a power of two
    localparam int CAL_A_LOW_LSB  = -84;
    localparam int CAL_A_HIGH_LSB = 94;
    localparam int SPAN_LIMIT_LSB = 26;
    localparam int RADIX_SHIFT    = 6;

    // Windows in V0 counts, 8 to the LSB, with calibration A nominally at -2048
    localparam logic signed [15:0] CAL_A_LOW  = 16'(-2048 + 8 * CAL_A_LOW_LSB);
    localparam logic signed [15:0] CAL_A_HIGH = 16'(-2048 + 8 * CAL_A_HIGH_LSB);
    localparam logic [17:0]        SPAN_LIMIT = 18'(8 * SPAN_LIMIT_LSB);
    localparam int                 COUNT_BITS = $clog2(REPEATS + 1);

    logic [2:0]            run, next_run;
    logic                  run_negative, escaped, last_digit, check_point;
    logic                  cal_a_in_window, cal_a_good, calibration_good;
    logic signed [17:0]    span_error;
    logic signed [18:0]    radix_term;
    logic [17:0]           span_magnitude;
    logic [18:0]           radix_magnitude;
    logic [COUNT_BITS-1:0] repeats_done;

    // Count equal signed digits at the end of the stream
    always_comb begin
        if (term0 == '0)
            next_run = '0;
        else if (digit_index != 4'd0 && run != '0 && (term0 < 0) == run_negative)
            next_run = (run == 3'(ESCAPE_RUN)) ? run : run + 3'd1;
        else
            next_run = 3'd1;
    end

    assign last_digit = digit_strobe && digit_index == 4'd12;
    assign escaped    = next_run == 3'(ESCAPE_RUN);

    // Window calibration A's value
    assign cal_a_in_window = v0_sum >= CAL_A_LOW && v0_sum <= CAL_A_HIGH;

    // Compare calibration B against A
    // The radix test is strict, so that a zero denominator, which would saturate the divider,
    // always fails.
    assign span_error      = 18'(v0_sum) - 18'(v0_a) - 18'sd8192;
    assign radix_term      = 19'(v1_sum) - 19'(v1_a);
    assign span_magnitude  = 18'(span_error < 0 ? -span_error : span_error);
    assign radix_magnitude = 19'(radix_term < 0 ? -radix_term : radix_term);

    assign calibration_good = cal_a_good && !escaped && span_magnitude <= SPAN_LIMIT
                           && (26'(span_magnitude) << RADIX_SHIFT) < 26'(radix_magnitude);

    // Decide during calibration B's last period
    // The sequencer picks the next phase at the end of that period, while the last digit is
    // still being added, so the test runs on the sums rather than on the stored values.
    assign check_point        = last_digit && digit_cal_b;
    assign repeat_calibration = check_point && !calibration_good && repeats_done != COUNT_BITS'(REPEATS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run          <= '0;
            run_negative <= 1'b0;
            cal_a_good   <= 1'b0;
            accepted     <= 1'b0;
            repeats_done <= '0;
        end else begin
            if (digit_strobe) begin
                run          <= next_run;
                run_negative <= term0 < 0;
            end
            if (last_digit && digit_cal_a)
                cal_a_good <= !escaped && cal_a_in_window;
            if (check_point) begin
                accepted <= calibration_good;
                if (repeat_calibration)
                    repeats_done <= repeats_done + 1'b1;
            end
        end
    end

endmodule
