// Logic that acts in the transistor run
`default_nettype none

module loop_logic #(
    parameter [4:0]  N = 5'd12,
    parameter [12:0] F = 13'd2592,
    parameter [11:0] GAIN = 12'd2048
) (
    input  wire       RST_N,
    input  wire       FBCLK,
    output wire [4:0] MOD,
    output wire [6:0] RESIDUE
);

    // The registered residue is not needed here
    /* verilator lint_off UNUSEDSIGNAL */
    wire [12:0] acc;
    /* verilator lint_on UNUSEDSIGNAL */
    wire [12:0] acc_next;

    // MOD leaves reset at N, so the run's first division cycles already count N
    dsm #(.MOD_RESET(N)) u_dsm (
        .FBCLK(FBCLK), .RST_N(RST_N), .EN(1'b1), .N(N), .F(F),
        .MOD(MOD), .ACC(acc), .ACC_NEXT(acc_next)
    );

    scaler u_scaler (
        .FBCLK(FBCLK), .RST_N(RST_N), .ACC_NEXT(acc_next), .GAIN(GAIN), .RESIDUE(RESIDUE)
    );

endmodule

`default_nettype wire
