// Feedback clock counter with Gray crossing
`default_nettype none

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  wire              FBCLK,
    input  wire              FB_RST_N,
    input  wire              REF,
    input  wire              REF_RST_N,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // Count feedback edges in Gray code
    assign binary_next = binary + WIDTH'(1);

    always_ff @(posedge FBCLK or negedge FB_RST_N) begin
        if (!FB_RST_N) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Decode Gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : g_decode
        assign decoded[i] = ^gray_sync[WIDTH-1:i];
    end

    // Sample on REF's falling edge. In lock the feedback edges sit near REF's rising
    // edge, so a 64-cycle window framed here always holds whole cycles.
    always_ff @(negedge REF or negedge REF_RST_N) begin
        if (!REF_RST_N) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= decoded;
        end
    end

endmodule

`default_nettype wire
