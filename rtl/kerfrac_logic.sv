// kerfrac control logic
`default_nettype none

module kerfrac_logic #(
    // Spans about a band's count at vdd/2, in 1024ths of the target. The least half-span of any
    // band at any corner is 14.80% (ff at 0.735 V and 125 C, band 15), and the ring drifts at
    // vdd/2 by up to 7.60% from -40 to 125 C (ff, band 14), from the oscillator bench's band
    // tables of commit 3567c31 in doc/half_span_bands.csv.
    // HALF_SPAN keeps the band on its stored count: 14.80% less the drift, 73.
    // CHECK_SPAN passes a preset band's count: 14.80% less one count in 256, 147.
    // REACH_SPAN bounds the changes that count the band at the window's edge. The widest window
    // reaches 28.07% above its count (ff, band 7) and 18.86% below it (ff, band 0), so a target
    // further from the stored count lies outside every window at any temperature:
    // (1 + 7.60%) / (1 - 18.86%) - 1, 335.
    parameter int HALF_SPAN = 73,
    parameter int CHECK_SPAN = 147,
    parameter int REACH_SPAN = 335,
    parameter int LOCK_TIMEOUT = 4000,
    parameter int SETTLE_CYCLES = 32
) (
    input  wire         REF,
    input  wire         RST_N,
    input  wire         CFG_WE,
    input  wire  [2:0]  CFG_ADDR,
    input  wire  [15:0] CFG_WDATA,
    output logic [15:0] CFG_RDATA,
    output logic        LOCK,
    output logic        CAL_FAIL,

    output logic [3:0]  BAND,
    output logic [3:0]  ICP,
    output logic        CP_EN,
    output logic        HOLD,
    output logic        HOLD_HIGH,
    output logic        HOLD_LOW,
    output logic [4:0]  MOD,
    output logic [6:0]  RESIDUE,
    output logic [1:0]  RANGE,
    input  wire         FBCLK,
    input  wire         EARLY,
    input  wire         PHASE_OK
);

    localparam int COUNT_WIDTH = 12;
    localparam int TRANSFER_WIDTH = 5 + 13 + 12 + 1;
    localparam logic [TRANSFER_WIDTH-1:0] TRANSFER_RESET = {5'd12, 13'd0, 12'd2048, 1'b0};

    // REF domain
    logic                      ref_rst_n;
    logic [4:0]                n;
    logic [12:0]               f;
    logic [11:0]               gain;
    logic                      start;
    logic                      preset;
    logic                      lms_en;
    logic                      update;
    logic                      gain_write;
    logic                      lock;
    logic                      cal_fail;
    logic                      busy;
    logic                      band_done;
    logic                      band_load;
    logic [3:0]                band_value;
    logic                      search_start;
    logic                      check_start;
    logic                      search_done;
    logic                      check_pass;
    logic                      keep;
    logic                      reach;
    logic                      above;
    logic                      check_edge;
    logic                      check_up;
    logic                      locked;
    logic                      lock_enable;
    logic                      lock_clear;
    logic                      range_load;
    logic [4:0]                n_active;
    logic [12:0]               f_active;
    logic                      transfer_send;
    logic                      transfer_gain;
    logic                      transfer_busy;
    logic                      accumulate;
    logic                      lms_run;
    logic [COUNT_WIDTH-1:0]    count;
    logic [11:0]               gain_live;
    logic [1:0]                range_bits;
    logic [3:0]                icp_override;
    logic                      icp_auto;
    logic [3:0]                icp_entry;
    logic                      phase_ok;

    // FBCLK domain
    logic                      fb_rst_n;
    logic [TRANSFER_WIDTH-1:0] transfer_word;
    logic                      transfer_valid;
    logic [4:0]                n_fb;
    logic [12:0]               f_fb;
    logic [11:0]               gain_preset_fb;
    logic                      gain_load_fb;
    logic                      accumulate_fb;
    logic                      lms_run_fb;
    logic [11:0]               gain_fb;
    logic                      cal_fail_fb;
    logic [12:0]               acc_next;

    // Only the residue's sign and the return handshake's state go unread
    /* verilator lint_off UNUSEDSIGNAL */
    logic [12:0]               acc;
    logic                      gain_back_busy;
    logic                      gain_back_valid;
    /* verilator lint_on UNUSEDSIGNAL */

    // Resets
    rst_sync u_ref_rst (.CLK(REF), .RST_N(RST_N), .rst_n_sync(ref_rst_n));
    rst_sync u_fb_rst (.CLK(FBCLK), .RST_N(RST_N), .rst_n_sync(fb_rst_n));

    // Registers
    regs u_regs (
        .REF(REF), .RST_N(ref_rst_n),
        .CFG_WE(CFG_WE), .CFG_ADDR(CFG_ADDR), .CFG_WDATA(CFG_WDATA), .CFG_RDATA(CFG_RDATA),
        .band_load(band_load), .band_value(band_value), .gain_live(gain_live),
        .lock(lock), .cal_fail(cal_fail), .busy(busy), .band_done(band_done),
        .n(n), .f(f), .band(BAND), .icp(icp_override), .icp_auto(icp_auto), .gain(gain),
        .start(start), .preset(preset), .lms_en(lms_en), .update(update),
        .gain_write(gain_write)
    );

    // Sequencer
    sequencer #(.LOCK_TIMEOUT(LOCK_TIMEOUT)) u_sequencer (
        .REF(REF), .RST_N(ref_rst_n),
        .start(start), .update(update), .preset(preset), .lms_en(lms_en),
        .gain_write(gain_write), .n(n), .f(f),
        .search_done(search_done), .check_pass(check_pass), .keep(keep), .reach(reach),
        .above(above), .locked(locked), .transfer_busy(transfer_busy),
        .hold(HOLD), .hold_high(HOLD_HIGH), .hold_low(HOLD_LOW), .cp_en(CP_EN), .accumulate(accumulate), .lms_run(lms_run),
        .lock(lock), .busy(busy), .band_done(band_done),
        .search_start(search_start), .check_start(check_start),
        .check_edge(check_edge), .check_up(check_up), .lock_enable(lock_enable), .lock_clear(lock_clear), .range_load(range_load),
        .n_active(n_active), .f_active(f_active),
        .transfer_send(transfer_send), .transfer_gain(transfer_gain)
    );

    // Feedback edge count for band search and lock detection
    fb_counter #(.WIDTH(COUNT_WIDTH)) u_fb_counter (
        .FBCLK(FBCLK), .FB_RST_N(fb_rst_n), .REF(REF), .REF_RST_N(ref_rst_n), .count(count)
    );

    band_search #(
        .COUNT_WIDTH(COUNT_WIDTH), .SETTLE_CYCLES(SETTLE_CYCLES), .HALF_SPAN(HALF_SPAN),
        .CHECK_SPAN(CHECK_SPAN), .REACH_SPAN(REACH_SPAN)
    ) u_band_search (
        .REF(REF), .RST_N(ref_rst_n),
        .start_search(search_start), .start_check(check_start), .check_edge(check_edge),
        .check_up(check_up), .band(BAND),
        .nf_active({n_active, f_active}), .nf_new({n, f}), .count(count),
        .band_load(band_load), .band_value(band_value), .done(search_done),
        .check_pass(check_pass), .keep(keep), .reach(reach), .above(above)
    );

    // PHASE_OK carries a sample taken after FB, which is not timed to REF
    bit_sync u_phase_ok_sync (.CLK(REF), .RST_N(ref_rst_n), .d(PHASE_OK), .q(phase_ok));

    lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) u_lock_detect (
        .REF(REF), .RST_N(ref_rst_n), .enable(lock_enable), .clear(lock_clear),
        .count(count), .phase_ok(phase_ok), .locked(locked)
    );

    // Interpolator range, changed only at band search or UPDATE
    range_table u_range_table (.band(BAND), .n(n_active), .range_bits(range_bits));

    always_ff @(posedge REF or negedge ref_rst_n) begin
        if (!ref_rst_n)     RANGE <= 2'd0;
        else if (range_load) RANGE <= range_bits;
    end

    // Pump current from the table while ICP_AUTO is set, else from the ICP register
    icp_table u_icp_table (.band(BAND), .n(n_active), .icp(icp_entry));

    always_ff @(posedge REF or negedge ref_rst_n) begin
        if (!ref_rst_n) ICP <= 4'd0;
        else            ICP <= icp_auto ? icp_entry : icp_override;
    end

    // Pass N.F in force and the preset gain to the feedback clock
    handshake #(.WIDTH(TRANSFER_WIDTH), .RESET_VALUE(TRANSFER_RESET)) u_transfer (
        .SRC_CLK(REF), .SRC_RST_N(ref_rst_n), .send(transfer_send),
        .src_data({n_active, f_active, gain, transfer_gain}), .busy(transfer_busy),
        .DST_CLK(FBCLK), .DST_RST_N(fb_rst_n), .dst_data(transfer_word), .dst_valid(transfer_valid)
    );

    assign {n_fb, f_fb, gain_preset_fb} = transfer_word[TRANSFER_WIDTH-1:1];
    assign gain_load_fb = transfer_valid && transfer_word[0];

    bit_sync #(.WIDTH(2)) u_enable_sync (
        .CLK(FBCLK), .RST_N(fb_rst_n), .d({accumulate, lms_run}), .q({accumulate_fb, lms_run_fb})
    );

    // Accumulator, converter code and gain calibration
    dsm u_dsm (
        .FBCLK(FBCLK), .RST_N(fb_rst_n), .EN(accumulate_fb), .N(n_fb), .F(f_fb),
        .MOD(MOD), .ACC(acc), .ACC_NEXT(acc_next)
    );

    scaler u_scaler (
        .FBCLK(FBCLK), .RST_N(fb_rst_n), .ACC_NEXT(acc_next), .GAIN(gain_fb), .RESIDUE(RESIDUE)
    );

    lms u_lms (
        .FBCLK(FBCLK), .RST_N(fb_rst_n), .REF(REF), .REF_RST_N(ref_rst_n), .run(lms_run_fb), .early(EARLY),
        .residue_msb(acc[12]), .gain_load(gain_load_fb), .gain_preset(gain_preset_fb),
        .gain(gain_fb), .cal_fail(cal_fail_fb)
    );

    // Return the gain and the failure flag to the REF domain
    handshake #(.WIDTH(12), .RESET_VALUE(12'd2048)) u_gain_back (
        .SRC_CLK(FBCLK), .SRC_RST_N(fb_rst_n), .send(1'b1), .src_data(gain_fb),
        .busy(gain_back_busy),
        .DST_CLK(REF), .DST_RST_N(ref_rst_n), .dst_data(gain_live), .dst_valid(gain_back_valid)
    );

    bit_sync u_cal_fail_sync (.CLK(REF), .RST_N(ref_rst_n), .d(cal_fail_fb), .q(cal_fail));

    assign LOCK     = lock;
    assign CAL_FAIL = cal_fail;

endmodule

`default_nettype wire
