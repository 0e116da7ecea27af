// Reset synchroniser
`default_nettype none

module rst_sync (
    input  wire  CLK,
    input  wire  RST_N,
    output logic rst_n_sync
);

    logic stage;

    // Assert at once, release on the second edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            stage      <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            stage      <= 1'b1;
            rst_n_sync <= stage;
        end
    end

endmodule

`default_nettype wire
