// Thermal sensor logic
`timescale 1ns/1ps

module ft_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        D_LO,
    input  logic        D_HI,
    input  logic [7:0]  TRIM,
    output logic [26:0] SW,
    output logic [10:0] CODE,
    output logic        VALID,
    output logic        READY
);

    logic        reset_n;
    logic        digit_strobe, digit_lo, digit_hi, digit_cal_a, digit_cal_b;
    logic [3:0]  digit_index;
    logic [10:0] code;
    logic        valid, ready;
    logic        repeat_calibration;

    ft_reset_sync reset_sync (
        .clk        (CLK),
        .reset_in_n (RST_N),
        .reset_n
    );

    ft_sequencer sequencer (
        .clk        (CLK),
        .reset_n,
        .reset_in_n (RST_N),
        .d_lo       (D_LO),
        .d_hi       (D_HI),
        .repeat_calibration,
        .sw         (SW),
        .digit_strobe,
        .digit_index,
        .digit_lo,
        .digit_hi,
        .digit_cal_a,
        .digit_cal_b
    );

    ft_decoder decoder (
        .clk   (CLK),
        .reset_n,
        .digit_strobe,
        .digit_index,
        .digit_lo,
        .digit_hi,
        .digit_cal_a,
        .digit_cal_b,
        .trim  ($signed(TRIM)),
        .repeat_calibration,
        .code,
        .valid,
        .ready
    );

    // Hold the outputs at their reset values while RST_N is low
    // A simulation that starts with RST_N already low sees no falling edge, so the flip-flops
    // stay unknown until the first clock edge. The level of RST_N defines the outputs meanwhile.
    assign CODE  = RST_N ? code : '0;
    assign VALID = RST_N && valid;
    assign READY = RST_N && ready;

endmodule
