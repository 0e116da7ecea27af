// Converter code scaler
`default_nettype none

module scaler #(
    parameter int FRACTION_WIDTH = 13,
    parameter int GAIN_WIDTH = 12,
    parameter int CODE_WIDTH = 7,
    parameter int SHIFT = 17
) (
    input  wire                       FBCLK,
    input  wire                       RST_N,
    input  wire  [FRACTION_WIDTH-1:0] ACC_NEXT,
    input  wire  [GAIN_WIDTH-1:0]     GAIN,
    output logic [CODE_WIDTH-1:0]     RESIDUE
);

    localparam int PRODUCT_WIDTH = FRACTION_WIDTH + GAIN_WIDTH;
    localparam int SCALED_WIDTH = PRODUCT_WIDTH - SHIFT;
    localparam logic [SCALED_WIDTH-1:0] CODE_MAX = SCALED_WIDTH'((1 << CODE_WIDTH) - 1);

    logic [SCALED_WIDTH-1:0]  scaled;
    logic [CODE_WIDTH-1:0]    code;

    // Scale the next residue
    assign scaled = SCALED_WIDTH'((PRODUCT_WIDTH'(ACC_NEXT) * PRODUCT_WIDTH'(GAIN)) >> SHIFT);

    // Saturate at full scale
    assign code = (scaled > CODE_MAX) ? CODE_MAX[CODE_WIDTH-1:0] : scaled[CODE_WIDTH-1:0];

    // The multiply runs a cycle ahead on ACC_NEXT, because the converter latches its
    // code within a few hundred ps of FBCLK. Only this register's clock-to-output
    // remains after the edge.
    always_ff @(posedge FBCLK or negedge RST_N) begin
        if (!RST_N) RESIDUE <= '0;
        else        RESIDUE <= code;
    end

endmodule

`default_nettype wire
