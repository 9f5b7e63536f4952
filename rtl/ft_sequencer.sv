// Conversion sequencer
`timescale 1ns/1ps

module ft_sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        reset_in_n,
    input  logic        d_lo,
    input  logic        d_hi,
    input  logic        repeat_calibration,
    output logic [26:0] sw,
    output logic        digit_strobe,
    output logic [3:0]  digit_index,
    output logic        digit_lo,
    output logic        digit_hi,
    output logic        digit_cal_a,
    output logic        digit_cal_b
);

    localparam int WAIT_PERIODS = 10;
    localparam int LAST_PERIOD  = 26;

    typedef enum logic [1:0] {WAIT, CAL_A, CAL_B, TEMP} phase_t;

    // Switch controls, SW[26] first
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

    // Park every source on its dump
    function automatic switches_t idle_switches();
        switches_t idle;
        idle        = '0;
        idle.ia_d   = 1'b1;
        idle.ib_d   = 1'b1;
        idle.i0_d   = 1'b1;
        idle.iin_d  = 1'b1;
        idle.ical_d = 1'b1;
        idle.ioff_d = 1'b1;
        return idle;
    endfunction

    phase_t     phase, next_phase;
    logic [4:0] period, next_period;
    logic [3:0] read_index;
    logic       reading, read_lo, read_hi;
    logic       stored_lo, stored_hi;
    logic       steer_lo, steer_hi;
    switches_t  next_sw, registered_sw;

    // Advance period and phase
    always_comb begin
        next_phase  = phase;
        next_period = period + 5'd1;
        if (phase == WAIT) begin
            if (period == 5'(WAIT_PERIODS - 1)) begin
                next_phase  = CAL_A;
                next_period = '0;
            end
        end else if (period == 5'(LAST_PERIOD)) begin
            next_period = '0;
            if (phase == CAL_A)
                next_phase = CAL_B;
            else if (phase == CAL_B && repeat_calibration)
                next_phase = CAL_A;
            else
                next_phase = TEMP;
        end
    end

    // Read the digit decided in the period that ends
    // D_HI without D_LO is taken as d = 1, the same as D_LO alone. The calibration inputs
    // sit exactly on a level, so their first digit is forced.
    assign reading    = (phase != WAIT) && period[0];
    assign read_index = 4'(period >> 1);

    always_comb begin
        read_lo = d_lo;
        read_hi = d_hi;
        if (period < 5'd2 && phase == CAL_A) begin
            read_lo = 1'b1;
            read_hi = 1'b0;
        end else if (period < 5'd2 && phase == CAL_B) begin
            read_lo = 1'b1;
            read_hi = 1'b1;
        end
    end

    // Steer with the fresh digit in the first period of a step
    assign steer_lo = next_period[0] ? stored_lo : read_lo;
    assign steer_hi = next_period[0] ? stored_hi : read_hi;

    // Decode switches for the next period
    always_comb begin : decode_switches
        switches_t planned;
        logic      second, receive_a, ia_on, ib_on;

        planned   = '0;
        second    = next_period[0];
        receive_a = next_period[1];
        ia_on     = second ? steer_hi : steer_lo;
        ib_on     = second ? steer_lo : steer_hi;

        if (next_phase != WAIT) begin
            if (next_period < 5'd2) begin
                // Sample the input into pair B, precharge pair A
                // Calibration B adds IA and IB to the calibration input, so the two
                // calibrations differ by exactly the decoder's unit. Pair A's bus is free
                // here, so each A copier starts the residue from J whatever it held before.
                planned.mem_a1  = !second;
                planned.mem_a2  = second;
                planned.rec_a   = 1'b1;
                planned.mem_b1  = !second;
                planned.mem_b2  = second;
                planned.rpb     = second;
                planned.ioff_on = 1'b1;
                planned.iin     = (next_phase == TEMP);
                planned.ical_on = (next_phase != TEMP);
                if (next_phase == CAL_B) begin
                    planned.ia_b = !second;
                    planned.ib_b = second;
                end
            end else if (next_period == 5'd25) begin
                // Precharge B2 while B1's replica makes the last digit
                // B2's copy of the last residue is never used.
                planned.mem_b2  = 1'b1;
                planned.rec_b   = 1'b1;
                planned.rpb     = 1'b1;
            end else if (next_period == 5'd26) begin
                // Precharge B1 before the next input sample
                planned.mem_b1  = 1'b1;
                planned.rec_b   = 1'b1;
            end else if (receive_a) begin
                // Odd step into pair A
                planned.mem_a1  = !second;
                planned.mem_a2  = second;
                planned.send_b1 = 1'b1;
                planned.send_b2 = 1'b1;
                planned.i0_a    = 1'b1;
                planned.ia_a    = ia_on;
                planned.ib_a    = ib_on;
                planned.rpa     = second;
            end else begin
                // Even step into pair B
                planned.mem_b1  = !second;
                planned.mem_b2  = second;
                planned.send_a1 = 1'b1;
                planned.send_a2 = 1'b1;
                planned.i0_b    = 1'b1;
                planned.ia_b    = ia_on;
                planned.ib_b    = ib_on;
                planned.rpb     = second;
            end
        end else begin
            // Precharge the memory gates during the bias wait
            // The gates float to VDD while the supply ramps, and the amplifiers slew too slowly
            // to bring them back within the first calibration period. One copier of each pair
            // regulates its own bus in each period, with every source dumped.
            planned.mem_a1 = second;
            planned.mem_b1 = second;
            planned.mem_a2 = !second;
            planned.mem_b2 = !second;
            planned.rec_a  = 1'b1;
            planned.rec_b  = 1'b1;

            // Run B1's replica while B2 regulates
            // The replica line is a diode that floats without current, so it would otherwise hold
            // whatever the power-up left. The wait ends as a conversion does (periods 25 and 26),
            // so calibration A starts from the same replica and comparator states as every later
            // conversion.
            planned.rpb    = !second;
        end

        // Dump every idle source
        planned.ia_d   = !(planned.ia_a || planned.ia_b);
        planned.ib_d   = !(planned.ib_a || planned.ib_b);
        planned.i0_d   = !(planned.i0_a || planned.i0_b);
        planned.iin_d  = !planned.iin;
        planned.ical_d = !planned.ical_on;
        planned.ioff_d = !planned.ioff_on;

        next_sw = planned;
    end

    // Register state and switches
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= WAIT;
            period        <= '0;
            stored_lo     <= 1'b0;
            stored_hi     <= 1'b0;
            registered_sw <= idle_switches();
            digit_strobe  <= 1'b0;
            digit_index   <= '0;
            digit_lo      <= 1'b0;
            digit_hi      <= 1'b0;
            digit_cal_a   <= 1'b0;
            digit_cal_b   <= 1'b0;
        end else begin
            phase         <= next_phase;
            period        <= next_period;
            registered_sw <= next_sw;
            digit_strobe  <= reading;
            if (reading) begin
                stored_lo   <= read_lo;
                stored_hi   <= read_hi;
                digit_index <= read_index;
                digit_lo    <= read_lo;
                digit_hi    <= read_hi;
                digit_cal_a <= (phase == CAL_A);
                digit_cal_b <= (phase == CAL_B);
            end
        end
    end

    // Park every source while the reset input is low, whatever the flip-flops hold
    assign sw = reset_in_n ? registered_sw : idle_switches();

endmodule
