// Reset test for ft_logic
`timescale 1ns/1ps

module reset_tb;

    localparam real         HALF_PERIOD = 250.0;
    localparam int          RUN_PERIODS = 200;
    localparam logic [26:0] IDLE_SW     = 27'b00_0000_0000_0000_1001_0010_1010_1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        d_lo = 1'b0, d_hi = 1'b0;
    logic [7:0]  trim = 8'd5;
    logic [15:0] pattern = 16'hACE1;
    logic [26:0] sw;
    logic [10:0] code;
    logic        valid, ready;
    logic        watching = 1'b0;
    int          unknowns = 0;
    int          wrong_values = 0;
    int          samples = 0;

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

    // Second instance with RST_N low from time zero and no clock edge for the first microsecond
    logic        start_clk = 1'b0;
    logic        start_rst_n = 1'b0;
    logic [26:0] start_sw;
    logic [10:0] start_code;
    logic        start_valid, start_ready;

    ft_logic start_dut (
        .CLK   (start_clk),
        .RST_N (start_rst_n),
        .D_LO  (d_lo),
        .D_HI  (d_hi),
        .TRIM  (trim),
        .SW    (start_sw),
        .CODE  (start_code),
        .VALID (start_valid),
        .READY (start_ready)
    );

    initial begin
        #1000.0;
        forever #(HALF_PERIOD) start_clk = !start_clk;
    end

    // Drive the decisions from a fixed-seed LFSR
    always @(negedge clk) begin
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        d_lo    <= pattern[0] | pattern[1];
        d_hi    <= pattern[0] & pattern[2];
    end

    // Count unknown output bits at every edge once reset has been asserted
    task automatic sample(string label);
        logic [37:0] outputs;
        outputs = {sw, code, valid, ready};
        samples++;
        for (int i = 0; i < 38; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("unknown output bit %0d at %.2f us (%s)", i, $realtime / 1000.0, label);
            end
        end
    endtask

    always @(clk) if (watching) sample("edge");

    // Check the values that reset must give
    task automatic check_reset_values();
        if (sw !== IDLE_SW || code !== '0 || valid !== 1'b0 || ready !== 1'b0) begin
            wrong_values++;
            $display("reset values wrong at %.2f us: SW = %b CODE = %0d VALID = %b READY = %b",
                     $realtime / 1000.0, sw, code, valid, ready);
        end
    endtask

    // Check the outputs of the instance that starts in reset before any clock edge
    initial begin
        #1.0;
        repeat (2) begin
            logic [37:0] outputs;
            outputs = {start_sw, start_code, start_valid, start_ready};
            samples++;
            for (int i = 0; i < 38; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
            if (start_sw !== IDLE_SW || start_code !== '0 || start_valid !== 1'b0 ||
                start_ready !== 1'b0) begin
                wrong_values++;
                $display("outputs at %.3f us, in reset before any clock edge: SW = %b",
                         $realtime / 1000.0, start_sw);
            end
            #998.0;
        end
        #(3.3 * HALF_PERIOD) start_rst_n = 1'b1;
    end

    initial begin
        // Start with unknown state, then assert reset between edges
        #(3.3 * HALF_PERIOD);
        $display("outputs before reset: SW = %b", sw);
        rst_n = 1'b0;
        #1.0;
        watching = 1'b1;
        sample("assert");
        check_reset_values();
        $display("reset asserted at %.2f us", $realtime / 1000.0);

        // Hold reset for a few cycles
        repeat (4) @(posedge clk);
        #1.0;
        check_reset_values();
        #(HALF_PERIOD * 0.7) rst_n = 1'b1;
        $display("reset released at %.2f us", $realtime / 1000.0);

        // Run through calibration and some conversions
        repeat (RUN_PERIODS) @(posedge clk);
        $display("%0d samples, READY = %b", samples, ready);

        // Assert reset again in the middle of a conversion
        #(HALF_PERIOD * 0.5) rst_n = 1'b0;
        #1.0;
        sample("second assert");
        check_reset_values();
        repeat (3) @(posedge clk);
        #(HALF_PERIOD * 0.5) rst_n = 1'b1;
        repeat (40) @(posedge clk);

        $display("samples = %0d", samples);
        $display("reset_value_errors = %0d", wrong_values);
        $display("unknowns = %0d", unknowns);
        if (unknowns > 0 || wrong_values > 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
