// Accumulator and scaler for co-simulation
`timescale 1ps/1fs
`default_nettype none

// d_cosim maps each vector MSB first onto its port list:
//   in_bits  [1:0]  = {RST_N, FBCLK}
//   out_bits [11:0] = {MOD[4:0], RESIDUE[6:0]}
// EN is tied high, and every d_cosim port must stay within 32 bits.
module cosim_loop #(
    parameter [4:0]  N = 5'd12,
    parameter [12:0] F = 13'd2592,
    parameter [11:0] GAIN = 12'd2048
) (
    input  wire [1:0]  in_bits,
    output wire [11:0] out_bits
);

    wire        rst_n = in_bits[1];
    wire        fbclk = in_bits[0];
    wire [4:0]  mod;
    wire [12:0] acc_next;
    wire [6:0]  residue;

    // verilator lint_off PINCONNECTEMPTY
    dsm u_dsm (
        .FBCLK(fbclk), .RST_N(rst_n), .EN(1'b1), .N(N), .F(F),
        .MOD(mod), .ACC(), .ACC_NEXT(acc_next)
    );
    // verilator lint_on PINCONNECTEMPTY

    scaler u_scaler (
        .FBCLK(fbclk), .RST_N(rst_n), .ACC_NEXT(acc_next), .GAIN(GAIN), .RESIDUE(residue)
    );

    assign out_bits = {mod, residue};

endmodule

`default_nettype wire
