// Logic of the settling run's behavioural fractional divider
`default_nettype none

// FB stands in for FBCLK. On FB2, one and a half oscillator periods after FB, the
// target count S takes the modulus just set and CODE takes the scaled residue, so the
// next feedback edge is due at S + CODE/128 periods. ARM masks FB while S moves.
module behave_logic #(
    parameter [4:0]  N = 5'd12,
    parameter [12:0] F = 13'd2592,
    parameter [11:0] GAIN = 12'd2048,
    parameter [12:0] S0 = 13'd8
) (
    input  wire        RST_N,
    input  wire        FB,
    input  wire        FB2,
    output wire        ARM,
    output reg  [12:0] S,
    output reg  [6:0]  CODE
);

    wire [4:0]  mod;
    // The registered residue is not needed here
    /* verilator lint_off UNUSEDSIGNAL */
    wire [12:0] acc;
    /* verilator lint_on UNUSEDSIGNAL */
    wire [12:0] acc_next;
    wire [6:0]  residue;

    dsm #(.MOD_RESET(N)) u_dsm (
        .FBCLK(FB), .RST_N(RST_N), .EN(1'b1), .N(N), .F(F),
        .MOD(mod), .ACC(acc), .ACC_NEXT(acc_next)
    );

    scaler u_scaler (
        .FBCLK(FB), .RST_N(RST_N), .ACC_NEXT(acc_next), .GAIN(GAIN), .RESIDUE(residue)
    );

    // Count the target and take the code
    always @(posedge FB2 or negedge RST_N) begin
        if (!RST_N) begin
            S <= S0;
            CODE <= 7'd0;
        end else begin
            S <= S + {8'd0, mod};
            CODE <= residue;
        end
    end

    assign ARM = ~FB2;

endmodule

`default_nettype wire
