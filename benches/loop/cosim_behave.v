// Behavioural fractional divider logic for co-simulation
`timescale 1ps/1fs
`default_nettype none

// d_cosim maps each vector MSB first onto its port list, and the two output
// vectors follow each other in the order declared:
//   in_bits    [2:0]  = {RST_N, FB, FB2}
//   count_bits [16:0] = {ARM, S[15:0]}
//   code_bits  [18:0] = {CODE[6:0], MOD[4:0], RESIDUE[6:0]}
// The outputs are split because ivlng stalls ngspice on an output vector wider
// than 32 bits.
module cosim_behave #(
    parameter [4:0]  N = 5'd12,
    parameter [12:0] F = 13'd2592,
    parameter [11:0] GAIN = 12'd2048,
    parameter [15:0] S0 = 16'd0
) (
    input  wire [2:0]  in_bits,
    output wire [16:0] count_bits,
    output wire [18:0] code_bits
);

    wire        rst_n = in_bits[2];
    wire        fb = in_bits[1];
    wire        fb2 = in_bits[0];
    wire [4:0]  mod;
    wire [12:0] acc_next;
    wire [6:0]  residue;
    reg         arm;
    reg  [15:0] s;
    reg  [6:0]  code;

    // FB stands in for FBCLK
    // verilator lint_off PINCONNECTEMPTY
    dsm u_dsm (
        .FBCLK(fb), .RST_N(rst_n), .EN(1'b1), .N(N), .F(F),
        .MOD(mod), .ACC(), .ACC_NEXT(acc_next)
    );
    // verilator lint_on PINCONNECTEMPTY

    scaler u_scaler (
        .FBCLK(fb), .RST_N(rst_n), .ACC_NEXT(acc_next), .GAIN(GAIN), .RESIDUE(residue)
    );

    // Count the target and take the code
    // FB2 must rise after FB, so S adds the modulus of the cycle that FB has just started.
    always @(posedge fb2 or negedge rst_n) begin
        if (!rst_n) begin
            s <= S0;
            code <= 7'd0;
        end else begin
            s <= s + {11'd0, mod};
            code <= residue;
        end
    end

    // Arm between FB2 pulses
    always @(posedge fb2 or negedge fb2 or negedge rst_n) begin
        if (!rst_n) arm <= 1'b1;
        else        arm <= !fb2;
    end

    assign count_bits = {arm, s};
    assign code_bits = {code, mod, residue};

endmodule

`default_nettype wire
