// Co-simulation wrapper: every output changes once at 1 ns
`timescale 1ns/1ps

// d_cosim posts only the outputs that differ from storage that it never initialises, so the
// wrapper shows unknown outputs until 1 ns and defined ones after it (benches/ft_logic_cosim.sv).
// The bench holds RST_N low, so after 1 ns the switches are the reset's idle set.
module cosim_post_tb;

    logic [11:0] in = '0;
    logic [26:0] out_switches;
    logic [12:0] out_status;
    int          failures = 0;

    ft_logic_cosim dut (.in, .out_switches, .out_status);

    initial begin
        #0.5;
        if (out_switches !== 'x || out_status !== 'x) begin
            $display("fail: outputs at 0.5 ns are %b %b, expected unknown", out_switches, out_status);
            failures++;
        end
        #1.5;
        if ((^{out_switches, out_status}) === 1'bx) begin
            $display("fail: outputs at 2 ns are %b %b, expected defined", out_switches, out_status);
            failures++;
        end
        // the six dumps, ia_d ib_d i0_d iin_d ical_d ioff_d, and nothing else
        if (out_switches !== 27'h0001255) begin
            $display("fail: switches in reset are %h, expected the dumps 0001255", out_switches);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
