// Fractional accumulator
`default_nettype none

module dsm #(
    parameter int MOD_WIDTH = 5,
    parameter int FRACTION_WIDTH = 13,
    parameter logic [MOD_WIDTH-1:0] MOD_RESET = MOD_WIDTH'(12)
) (
    input  wire                       FBCLK,
    input  wire                       RST_N,
    input  wire                       EN,
    input  wire  [MOD_WIDTH-1:0]      N,
    input  wire  [FRACTION_WIDTH-1:0] F,
    output logic [MOD_WIDTH-1:0]      MOD,
    output logic [FRACTION_WIDTH-1:0] ACC,
    output logic [FRACTION_WIDTH-1:0] ACC_NEXT
);

    logic [FRACTION_WIDTH:0] sum;
    logic                    carry;

    // Add the fraction
    assign sum   = {1'b0, ACC} + {1'b0, F};
    assign carry = EN & sum[FRACTION_WIDTH];

    // ACC_NEXT is the value ACC takes at the next edge, so it holds with EN low
    // and the scaler's register stays matched to ACC.
    assign ACC_NEXT = EN ? sum[FRACTION_WIDTH-1:0] : ACC;

    // Update residue and modulus
    always_ff @(posedge FBCLK or negedge RST_N) begin
        if (!RST_N) begin
            ACC <= '0;
            MOD <= MOD_RESET;
        end else begin
            ACC <= ACC_NEXT;
            MOD <= N + MOD_WIDTH'(carry);
        end
    end

endmodule

`default_nettype wire
