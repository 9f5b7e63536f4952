// Logic with unknown outputs until its first clock edge
`timescale 1ns/1ps

// Test wrapper for the forced starts: the bridges see unknown levels until the first rising
// CLK edge, as they would if the reset's first falling edge were missed at time zero.
module ft_logic_unknown_start (
    input  logic [11:0] in,
    output logic [26:0] out_switches,
    output logic [12:0] out_status
);

    logic [26:0] switches;
    logic [12:0] status;
    logic        clocked = 1'b0;

    ft_logic_cosim logic_cosim (
        .in,
        .out_switches (switches),
        .out_status   (status)
    );

    always @(posedge in[11]) clocked <= 1'b1;

    assign out_switches = clocked ? switches : 'x;
    assign out_status   = clocked ? status : 'x;

endmodule
