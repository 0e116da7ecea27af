// Converter gain calibration
`default_nettype none

module lms #(
    parameter logic [11:0] GAIN_RESET = 12'd2048,
    parameter logic [11:0] GAIN_MIN = 12'd1792,
    parameter logic [11:0] GAIN_MAX = 12'd2304,
    parameter int ACTIVITY_UPDATES = 64,
    parameter int RUN_UPDATES = 8,
    parameter int FAIL_LIMIT = 1024
) (
    input  wire         FBCLK,
    input  wire         RST_N,
    input  wire         REF,
    input  wire         REF_RST_N,
    input  wire         run,
    input  wire         early,
    input  wire         residue_msb,
    input  wire         gain_load,
    input  wire  [11:0] gain_preset,
    output logic [11:0] gain,
    output logic        cal_fail
);

    localparam int AGE_WIDTH = $clog2(RUN_UPDATES + 1);
    localparam int QUIET_WIDTH = $clog2(ACTIVITY_UPDATES + 1);
    localparam int FAIL_WIDTH = $clog2(FAIL_LIMIT + 1);
    localparam logic [AGE_WIDTH-1:0] AGE_MAX = AGE_WIDTH'(RUN_UPDATES);
    localparam logic [QUIET_WIDTH-1:0] QUIET_MAX = QUIET_WIDTH'(ACTIVITY_UPDATES);

    logic                  msb_edge;
    logic                  msb_sample;
    logic                  early_held;
    logic                  early_sample;
    logic [AGE_WIDTH-1:0]  age_high;
    logic [AGE_WIDTH-1:0]  age_low;
    logic [QUIET_WIDTH-1:0] quiet;
    logic                  active;
    logic                  raise;
    logic                  clipped;
    logic [FAIL_WIDTH-1:0] fail_count;

    // Trim only while the residue's sign has changed at least every RUN_UPDATES updates over
    // the last ACTIVITY_UPDATES. A slower pattern lies near the loop's bandwidth, where the
    // loop follows the residue's ramp and the static offset alone decides EARLY.
    assign active = quiet == QUIET_MAX;

    // A residue above one half with the feedback edge early means the converter is short
    assign raise   = early_sample == msb_sample;
    assign clipped = raise ? gain == GAIN_MAX : gain == GAIN_MIN;

    // Sample EARLY on REF's falling edge. In lock FB sits at REF's rising edge and EARLY
    // settles one arbiter delay later, so this edge is half a reference period from every
    // change of EARLY whatever the code. FBCLK is not, because it keeps a fixed place after
    // the divider edge while FB moves with the code.
    always_ff @(negedge REF or negedge REF_RST_N) begin
        if (!REF_RST_N) early_held <= 1'b0;
        else            early_held <= early;
    end

    always_ff @(posedge FBCLK or negedge RST_N) begin
        if (!RST_N) begin
            msb_edge     <= 1'b0;
            msb_sample   <= 1'b0;
            early_sample <= 1'b0;
            age_high     <= AGE_MAX;
            age_low      <= AGE_MAX;
            quiet        <= '0;
            gain         <= GAIN_RESET;
            fail_count   <= '0;
            cal_fail     <= 1'b0;
        end else begin
            // Pair EARLY from reference edge k with the residue of edge k. At FBCLK k the
            // accumulator still holds the residue of edge k, and REF's falling edge k comes
            // between FBCLK k and FBCLK k + 1, which takes the held sample.
            msb_edge     <= residue_msb;
            msb_sample   <= msb_edge;
            early_sample <= early_held;

            // Track how long ago each residue sign was seen
            if (msb_sample)              age_high <= '0;
            else if (age_high != AGE_MAX) age_high <= age_high + 1'b1;
            if (!msb_sample)             age_low <= '0;
            else if (age_low != AGE_MAX)  age_low <= age_low + 1'b1;

            // Count the updates since a sign last lasted RUN_UPDATES
            if (age_high == AGE_MAX || age_low == AGE_MAX) quiet <= '0;
            else if (quiet != QUIET_MAX)                  quiet <= quiet + 1'b1;

            // Step the gain by one, and count clipped updates
            if (gain_load) begin
                gain <= gain_preset;
            end else if (run && active) begin
                if (!clipped) gain <= raise ? gain + 1'b1 : gain - 1'b1;

                if (clipped) begin
                    if (fail_count != FAIL_WIDTH'(FAIL_LIMIT)) fail_count <= fail_count + 1'b1;
                    if (fail_count == FAIL_WIDTH'(FAIL_LIMIT - 1)) cal_fail <= 1'b1;
                end else if (fail_count != '0) begin
                    fail_count <= fail_count - 1'b1;
                end
            end
        end
    end

endmodule

`default_nettype wire
