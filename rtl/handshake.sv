// Toggle handshake between clock domains
`default_nettype none

module handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  wire              SRC_CLK,
    input  wire              SRC_RST_N,
    input  wire              send,
    input  wire  [WIDTH-1:0] src_data,
    output logic             busy,

    input  wire              DST_CLK,
    input  wire              DST_RST_N,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_valid
);

    logic             request;
    logic [WIDTH-1:0] held;
    logic             ack_meta;
    logic             ack_sync;
    logic             request_meta;
    logic             request_sync;
    logic             ack;

    // Source: hold the word and toggle the request
    always_ff @(posedge SRC_CLK or negedge SRC_RST_N) begin
        if (!SRC_RST_N) begin
            request  <= 1'b0;
            held     <= RESET_VALUE;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
            if (send && !busy) begin
                held    <= src_data;
                request <= ~request;
            end
        end
    end

    assign busy = request != ack_sync;

    // Destination: take the held word once the toggle has settled
    always_ff @(posedge DST_CLK or negedge DST_RST_N) begin
        if (!DST_RST_N) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            ack          <= 1'b0;
            dst_data     <= RESET_VALUE;
            dst_valid    <= 1'b0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            dst_valid    <= 1'b0;
            if (request_sync != ack) begin
                ack       <= request_sync;
                dst_data  <= held;
                dst_valid <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
