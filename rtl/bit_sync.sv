// Two-flop synchroniser
`default_nettype none

module bit_sync #(
    parameter int WIDTH = 1
) (
    input  wire              CLK,
    input  wire              RST_N,
    input  wire  [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] stage;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            stage <= '0;
            q     <= '0;
        end else begin
            stage <= d;
            q     <= stage;
        end
    end

endmodule

`default_nettype wire
