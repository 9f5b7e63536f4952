// RSD decoder and calibration
`timescale 1ns/1ps

module ft_decoder (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              digit_strobe,
    input  logic [3:0]        digit_index,
    input  logic              digit_lo,
    input  logic              digit_hi,
    input  logic              digit_cal_a,
    input  logic              digit_cal_b,
    input  logic signed [7:0] trim,
    output logic              repeat_calibration,
    output logic [10:0]       code,
    output logic              valid,
    output logic              ready
);

    // Sums are kept at 2^13 counts per unit of r.
    localparam logic signed [17:0] ONE_UNIT = 18'sd8192;
    localparam int                 FRACTION_BITS = 20;
    localparam logic signed [21:0] CODE_AT_CAL_A = 22'sd768;

    logic signed [15:0] v0, v0_a;
    logic signed [17:0] v1, v1_a;
    logic [12:0]        weight0, weight1;
    logic signed [15:0] term0;
    logic signed [17:0] term1;
    logic               finishing, finish_cal_a, finish_cal_b;
    logic signed [17:0] numerator;
    logic signed [18:0] denominator;
    logic signed [23:0] delta;
    logic signed [16:0] delta_v0;
    logic signed [18:0] delta_v1;
    logic signed [42:0] product;
    logic signed [43:0] scaled;
    logic signed [21:0] rounded, trimmed;
    logic               accepted;
    logic signed [15:0] v0_sum;
    logic signed [17:0] v1_sum;

    // Look up the weights 2^(12-k) and (k+1) 2^(12-k)
    always_comb begin
        case (digit_index)
            4'd0:  begin weight0 = 13'd4096; weight1 = 13'd4096; end
            4'd1:  begin weight0 = 13'd2048; weight1 = 13'd4096; end
            4'd2:  begin weight0 = 13'd1024; weight1 = 13'd3072; end
            4'd3:  begin weight0 = 13'd512;  weight1 = 13'd2048; end
            4'd4:  begin weight0 = 13'd256;  weight1 = 13'd1280; end
            4'd5:  begin weight0 = 13'd128;  weight1 = 13'd768;  end
            4'd6:  begin weight0 = 13'd64;   weight1 = 13'd448;  end
            4'd7:  begin weight0 = 13'd32;   weight1 = 13'd256;  end
            4'd8:  begin weight0 = 13'd16;   weight1 = 13'd144;  end
            4'd9:  begin weight0 = 13'd8;    weight1 = 13'd80;   end
            4'd10: begin weight0 = 13'd4;    weight1 = 13'd44;   end
            4'd11: begin weight0 = 13'd2;    weight1 = 13'd24;   end
            4'd12: begin weight0 = 13'd1;    weight1 = 13'd13;   end
            default: begin weight0 = '0; weight1 = '0; end
        endcase
    end

    // Sign the digit
    // Odd steps invert the residue, so their digits enter with the opposite sign.
    always_comb begin : sign_digit
        logic zero, negative;

        zero     = digit_lo != digit_hi;
        negative = !digit_lo ^ digit_index[0];
        if (zero) begin
            term0 = '0;
            term1 = '0;
        end else if (negative) begin
            term0 = -$signed({3'b000, weight0});
            term1 = -$signed({5'b00000, weight1});
        end else begin
            term0 = $signed({3'b000, weight0});
            term1 = $signed({5'b00000, weight1});
        end
    end

    // Accumulate V0 and V1 as digits arrive
    assign v0_sum = (digit_index == 4'd0) ? term0 : v0 + term0;
    assign v1_sum = (digit_index == 4'd0) ? term1 : v1 + term1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            v0           <= '0;
            v1           <= '0;
            finishing    <= 1'b0;
            finish_cal_a <= 1'b0;
            finish_cal_b <= 1'b0;
        end else begin
            finishing <= digit_strobe && digit_index == 4'd12;
            if (digit_strobe) begin
                finish_cal_a <= digit_cal_a;
                finish_cal_b <= digit_cal_b;
                v0           <= v0_sum;
                v1           <= v1_sum;
            end
        end
    end

    // Check both calibrations before the sequencer leaves calibration B
    ft_calibration_check check (
        .clk,
        .reset_n,
        .digit_strobe,
        .digit_index,
        .term0,
        .digit_cal_a,
        .digit_cal_b,
        .v0_sum,
        .v1_sum,
        .v0_a,
        .v1_a,
        .repeat_calibration,
        .accepted
    );

    // Estimate the radix error from the two calibrations
    // The division runs during the first temperature conversion and ends 24 periods after
    // calibration B, before that conversion's code is needed.
    assign numerator   = 18'(v0) - 18'(v0_a) - ONE_UNIT;
    assign denominator = 19'(v1) - 19'(v1_a);

    ft_divider divider (
        .clk,
        .reset_n,
        .start      (finishing && finish_cal_b),
        .numerator,
        .denominator,
        .quotient   (delta)
    );

    // Correct the code against calibration A
    // Working from calibration A, whose r is -1/4, folds the loop offset in and saves a
    // second multiply.
    assign delta_v0 = 17'(v0) - 17'(v0_a);
    assign delta_v1 = 19'(v1) - 19'(v1_a);
    assign product  = 43'(delta) * 43'(delta_v1);
    assign scaled   = (44'(delta_v0) <<< FRACTION_BITS) - 44'(product);
    assign rounded  = 22'((scaled + (44'sd1 <<< (FRACTION_BITS + 2))) >>> (FRACTION_BITS + 3));
    assign trimmed  = CODE_AT_CAL_A + rounded + 22'(trim);

    // Hold calibration and publish codes
    // READY rises with the first code only if the calibration in use passed its check.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            v0_a  <= '0;
            v1_a  <= '0;
            code  <= '0;
            valid <= 1'b0;
            ready <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (finishing && finish_cal_a) begin
                v0_a <= v0;
                v1_a <= v1;
            end else if (finishing && !finish_cal_b) begin
                if (trimmed < 0)
                    code <= '0;
                else if (trimmed > 22'sd2047)
                    code <= 11'd2047;
                else
                    code <= 11'(trimmed);
                valid <= 1'b1;
                ready <= accepted;
            end
        end
    end

endmodule
