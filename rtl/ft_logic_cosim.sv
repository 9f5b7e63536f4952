// Logic wrapper for d_cosim
`timescale 1ns/1ps

// The outputs are split in two because the Icarus shim packs each port into 32 bits and
// loops for ever on a wider one. The node order in the d_cosim instance is unchanged.
module ft_logic_cosim (
    input  logic [11:0] in,
    output logic [26:0] out_switches,
    output logic [12:0] out_status
);

    ft_logic logic_core (
        .CLK   (in[11]),
        .RST_N (in[10]),
        .D_LO  (in[9]),
        .D_HI  (in[8]),
        .TRIM  (in[7:0]),
        .SW    (out_switches),
        .CODE  (out_status[12:2]),
        .VALID (out_status[1]),
        .READY (out_status[0])
    );

endmodule
