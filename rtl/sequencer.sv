// Start-up and frequency change sequencer
`default_nettype none

module sequencer #(
    parameter int BIAS_CYCLES = 64,
    parameter int LOCK_TIMEOUT = 4000
) (
    input  wire         REF,
    input  wire         RST_N,

    input  wire         start,
    input  wire         update,
    input  wire         preset,
    input  wire         lms_en,
    input  wire         gain_write,
    input  wire  [4:0]  n,
    input  wire  [12:0] f,

    input  wire         search_done,
    input  wire         check_pass,
    input  wire         keep,
    input  wire         reach,
    input  wire         above,
    input  wire         locked,
    input  wire         transfer_busy,

    output logic        hold,
    output logic        hold_high,
    output logic        hold_low,
    output logic        cp_en,
    output logic        accumulate,
    output logic        lms_run,
    output logic        lock,
    output logic        busy,
    output logic        band_done,
    output logic        search_start,
    output logic        check_start,
    output logic        check_edge,
    output logic        check_up,
    output logic        lock_enable,
    output logic        lock_clear,
    output logic        range_load,
    output logic [4:0]  n_active,
    output logic [12:0] f_active,
    output logic        transfer_send,
    output logic        transfer_gain
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] CHECK   = 3'd3;
    localparam logic [2:0] ACQUIRE = 3'd4;
    localparam logic [2:0] RUN     = 3'd5;

    localparam int TIMER_WIDTH = $clog2(LOCK_TIMEOUT + 1);

    logic [2:0]             state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   waiting;
    logic                   update_pending;
    logic                   transfer_pending;
    logic                   gain_pending;
    logic                   range_pending;
    logic                   take_update;
    logic                   closed;
    logic                   edge_hold;

    assign closed      = state == ACQUIRE || state == RUN;
    assign edge_hold   = state == CHECK && check_edge;
    assign take_update = closed && (update || update_pending);

    assign busy        = state != IDLE && state != RUN;
    assign lock_enable = closed;

    // Register the controls that leave the REF domain
    always_ff @(posedge REF or negedge RST_N) begin
        if (!RST_N) begin
            hold       <= 1'b1;
            hold_high  <= 1'b0;
            hold_low   <= 1'b0;
            cp_en      <= 1'b0;
            accumulate <= 1'b0;
            lms_run    <= 1'b0;
            lock       <= 1'b0;
        end else begin
            hold       <= !closed && !edge_hold;
            hold_high  <= edge_hold && check_up;
            hold_low   <= edge_hold && !check_up;
            cp_en      <= closed;
            accumulate <= state == SEARCH || state == CHECK || closed;
            lms_run    <= state == RUN && lms_en;
            lock       <= state == RUN;
        end
    end

    always_ff @(posedge REF or negedge RST_N) begin
        if (!RST_N) begin
            state            <= IDLE;
            timer            <= '0;
            waiting          <= 1'b0;
            update_pending   <= 1'b0;
            transfer_pending <= 1'b0;
            gain_pending     <= 1'b0;
            range_pending    <= 1'b0;
            band_done        <= 1'b0;
            search_start     <= 1'b0;
            check_start      <= 1'b0;
            check_edge       <= 1'b0;
            check_up         <= 1'b0;
            lock_clear       <= 1'b0;
            range_load       <= 1'b0;
            n_active         <= 5'd12;
            f_active         <= 13'd0;
            transfer_send    <= 1'b0;
            transfer_gain    <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            check_start   <= 1'b0;
            lock_clear    <= 1'b0;
            transfer_send <= 1'b0;

            // Load RANGE a cycle after BAND or N has changed
            range_load    <= range_pending;
            range_pending <= 1'b0;

            // Send N.F in force and the preset gain to the feedback clock domain
            if ((transfer_pending || gain_pending || gain_write) && !transfer_busy && !transfer_send) begin
                transfer_send    <= 1'b1;
                transfer_gain    <= gain_pending || gain_write;
                transfer_pending <= 1'b0;
                gain_pending     <= 1'b0;
            end else if (gain_write) begin
                gain_pending <= 1'b1;
            end

            if (update && !closed && state != IDLE) update_pending <= 1'b1;

            case (state)
                IDLE: begin
                    if (start) begin
                        n_active         <= n;
                        f_active         <= f;
                        transfer_pending <= 1'b1;
                        timer            <= '0;
                        band_done        <= 1'b0;
                        state            <= BIAS;
                    end
                end

                // Wait for bias with VCTRL held and the pump off
                BIAS: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1)) begin
                        timer      <= '0;
                        waiting    <= 1'b1;
                        check_edge <= 1'b0;
                        state      <= preset ? CHECK : SEARCH;
                    end
                end

                // Search or check once N.F has reached the accumulator
                SEARCH, CHECK: begin
                    if (waiting && !transfer_pending && !transfer_busy && !transfer_send) begin
                        waiting      <= 1'b0;
                        search_start <= state == SEARCH;
                        check_start  <= state == CHECK;
                    end
                    if (search_done) begin
                        band_done <= 1'b1;
                        if (state == SEARCH || check_pass) begin
                            range_pending <= 1'b1;
                            lock_clear    <= 1'b1;
                            timer         <= '0;
                            state         <= ACQUIRE;
                        end else begin
                            band_done  <= 1'b0;
                            waiting    <= 1'b1;
                            check_edge <= 1'b0;
                            state      <= SEARCH;
                        end
                    end
                end

                // Loop closed: wait for lock, rerun band search on timeout
                ACQUIRE, RUN: begin
                    if (take_update) begin
                        n_active         <= n;
                        f_active         <= f;
                        transfer_pending <= 1'b1;
                        update_pending   <= 1'b0;
                        lock_clear       <= 1'b1;
                        timer            <= '0;
                        // Keep the band, count it at the window's edge towards the target, or search
                        if (keep) begin
                            range_pending <= 1'b1;
                            state         <= ACQUIRE;
                        end else begin
                            band_done  <= 1'b0;
                            waiting    <= 1'b1;
                            check_edge <= reach;
                            check_up   <= above;
                            state      <= reach ? CHECK : SEARCH;
                        end
                    end else if (state == RUN) begin
                        if (!locked) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end
                    end else if (locked && !lock_clear) begin
                        state <= RUN;
                    end else if (timer == TIMER_WIDTH'(LOCK_TIMEOUT - 1)) begin
                        timer     <= '0;
                        band_done <= 1'b0;
                        waiting   <= 1'b1;
                        state     <= SEARCH;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
