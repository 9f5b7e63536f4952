// Logic wrapper for d_cosim
`timescale 1ns/1ps

// The outputs are split in two because the Icarus shim packs each port into 32 bits and
// loops for ever on a wider one. The node order in the d_cosim instance is unchanged.
module ft_logic_cosim (
    input  logic [11:0] in,
    output logic [26:0] out_switches,
    output logic [12:0] out_status
);

    logic [26:0] switches;
    logic [12:0] status;
    logic        posted = 1'b0;

    ft_logic logic_core (
        .CLK   (in[11]),
        .RST_N (in[10]),
        .D_LO  (in[9]),
        .D_HI  (in[8]),
        .TRIM  (in[7:0]),
        .SW    (switches),
        .CODE  (status[12:2]),
        .VALID (status[1]),
        .READY (status[0])
    );

    // Post every output once, whatever d_cosim's first comparison reads
    // d_cosim (ngspice 45, cfunc.mod) posts an output bit only when it differs from the bit's
    // rotating storage, and it never initialises that storage (cm_event_alloc(1, ...)), so the
    // first comparison reads leftover heap memory (valgrind: 74 uninitialised reads in
    // digital.cm's output loop on a copy of the whole bench's deck cut to 3 ns). A bit whose first
    // value matches that memory is never posted, and its node keeps the code model's initial ZERO
    // until the bit first changes: a dump switch that should be on from time zero would then leave
    // its source open until calibration A, or a transfer switch miss its first pulse. The memory
    // depends on the run's heap, so on the machine and the paths. Unknown outputs for the first
    // nanosecond, with VDD still at zero, make every bit change from unknown to 0 or 1 at 1 ns.
    // After time zero the storage reads unknown for every bit, whether d_cosim wrote it or the
    // heap held the same, so every bit is posted at 1 ns and every later change is compared with
    // values that d_cosim wrote itself (doc/failures.rst).
    initial #1 posted = 1'b1;

    assign out_switches = posted ? switches : 'x;
    assign out_status   = posted ? status : 'x;

endmodule
