// Oscillator band search
`default_nettype none

module band_search #(
    parameter int COUNT_WIDTH = 12,
    parameter int WINDOW_CYCLES = 256,
    parameter int SETTLE_CYCLES = 32,
    // Spans in 1024ths of the target count, set by the top: keep on the stored count, pass a
    // preset band's count, and count at the window's edge rather than search
    parameter int HALF_SPAN = 73,
    parameter int CHECK_SPAN = 147,
    parameter int REACH_SPAN = 335
) (
    input  wire                   REF,
    input  wire                   RST_N,

    input  wire                   start_search,
    input  wire                   start_check,
    input  wire                   check_edge,
    input  wire                   check_up,
    input  wire  [3:0]            band,
    input  wire  [17:0]           nf_active,
    input  wire  [17:0]           nf_new,
    input  wire  [COUNT_WIDTH-1:0] count,

    output logic                  band_load,
    output logic [3:0]            band_value,
    output logic                  done,
    output logic                  check_pass,
    output logic                  keep,
    output logic                  reach,
    output logic                  above
);

    localparam int TIMER_WIDTH = 9;
    localparam int PRODUCT_WIDTH = COUNT_WIDTH + 18;
    localparam int WIDE = PRODUCT_WIDTH + 12;
    localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(WINDOW_CYCLES);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;
    localparam logic [1:0] DECIDE = 2'd3;

    logic [1:0]             state;
    logic                   checking;
    logic                   neighbour;
    logic [2:0]             bit_index;
    logic [3:0]             result;
    logic [3:0]             trial;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] start_count;
    logic [COUNT_WIDTH-1:0] first_count;
    logic [3:0]             first_band;
    logic [COUNT_WIDTH-1:0] measured;
    logic [COUNT_WIDTH-1:0] error;
    logic [COUNT_WIDTH-1:0] first_error;
    logic [3:0]             kept;
    logic                   first_nearer;
    logic                   near_target;
    logic [COUNT_WIDTH-1:0] chosen_count;
    logic [PRODUCT_WIDTH-1:0] product;
    logic [WIDE-1:0]        stored;
    logic [WIDE-1:0]        target_new;
    logic [WIDE-1:0]        stored_error;

    // Distance of the window's count from the target
    assign error       = measured > TARGET ? measured - TARGET : TARGET - measured;
    assign first_error = first_count > TARGET ? first_count - TARGET : TARGET - first_count;
    assign kept        = measured <= TARGET ? trial : result;

    // Scale the chosen count by N.F
    assign first_nearer = neighbour && !(error < first_error);
    assign chosen_count = first_nearer ? first_count : measured;
    assign product      = PRODUCT_WIDTH'(chosen_count) * PRODUCT_WIDTH'(nf_active);

    // A preset band's count passes when the band reaches the target at the die's present temperature
    assign near_target = (WIDE'(error) << 10) <= WIDE'(CHECK_SPAN) * WIDE'(TARGET);

    // Compare the new target with the stored count, in oscillator cycles over the window
    // times 8192. Within HALF_SPAN the band reaches it at any temperature, so it is kept at
    // once. Beyond REACH_SPAN no band's window reaches it at any temperature.
    assign target_new   = WIDE'(nf_new) * WIDE'(WINDOW_CYCLES);
    assign stored_error = stored > target_new ? stored - target_new : target_new - stored;
    assign keep         = (stored_error << 10) <= WIDE'(HALF_SPAN) * target_new;
    assign reach        = (stored_error << 10) <= WIDE'(REACH_SPAN) * target_new;
    assign above        = target_new > stored;

    always_ff @(posedge REF or negedge RST_N) begin
        if (!RST_N) begin
            state       <= IDLE;
            checking    <= 1'b0;
            neighbour   <= 1'b0;
            bit_index   <= 3'd0;
            result      <= 4'd0;
            trial       <= 4'd0;
            timer       <= '0;
            start_count <= '0;
            first_count <= '0;
            first_band  <= 4'd0;
            band_load   <= 1'b0;
            band_value  <= 4'd0;
            done        <= 1'b0;
            check_pass  <= 1'b0;
            measured    <= '0;
            stored      <= '0;
        end else begin
            band_load <= 1'b0;
            done      <= 1'b0;

            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start_search) begin
                        checking   <= 1'b0;
                        neighbour  <= 1'b0;
                        bit_index  <= 3'd3;
                        result     <= 4'd0;
                        trial      <= 4'b1000;
                        band_value <= 4'b1000;
                        band_load  <= 1'b1;
                        state      <= SETTLE;
                    end else if (start_check) begin
                        checking   <= 1'b1;
                        trial      <= band;
                        state      <= SETTLE;
                    end
                end

                // Let the oscillator settle on the new band
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                        timer       <= '0;
                        start_count <= count;
                        state       <= COUNT;
                    end
                end

                // Close the window. count changes on REF's falling edge, so only the
                // subtraction is taken in that half period, and the decision waits a cycle.
                COUNT: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
                        timer    <= '0;
                        measured <= count - start_count;
                        state    <= DECIDE;
                    end
                end

                // Act on the count
                DECIDE: begin
                    state <= SETTLE;

                    if (checking && check_edge) begin
                        // Counted at the window's edge towards the target: the band reaches the
                        // target when the edge lies beyond it by at least one count. The stored
                        // count stays that at vdd/2.
                        check_pass <= check_up ? measured > TARGET : measured < TARGET;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else if (checking) begin
                        // Preset band: one count at vdd/2 decides
                        check_pass <= near_target;
                        stored     <= WIDE'(product);
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else if (neighbour) begin
                        // Take the nearer of the two neighbours
                        stored <= WIDE'(product);
                        if (first_nearer) begin
                            band_value <= first_band;
                            band_load  <= 1'b1;
                        end
                        check_pass <= 1'b1;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else if (bit_index != 3'd0) begin
                        // Binary search: keep the bit while the band is not fast
                        result     <= kept;
                        bit_index  <= bit_index - 1'b1;
                        trial      <= kept | (4'b0001 << (bit_index - 1'b1));
                        band_value <= kept | (4'b0001 << (bit_index - 1'b1));
                        band_load  <= 1'b1;
                    end else begin
                        // The last trial was the slower or the faster neighbour
                        result      <= kept;
                        first_count <= measured;
                        first_band  <= trial;
                        if (measured <= TARGET && trial == 4'd15) begin
                            stored     <= WIDE'(product);
                            check_pass <= 1'b1;
                            done       <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            neighbour  <= 1'b1;
                            trial      <= measured <= TARGET ? trial + 1'b1 : trial - 1'b1;
                            band_value <= measured <= TARGET ? trial + 1'b1 : trial - 1'b1;
                            band_load  <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule

`default_nettype wire
