// Frequency change through the control logic around the fitted model
`timescale 1s / 1fs
`default_nettype none

module tb_retune;

    localparam logic [2:0] ADDR_N = 3'd0;
    localparam logic [2:0] ADDR_F = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_CTRL = 3'd5;

    localparam logic [15:0] START = 16'h0001;
    localparam logic [15:0] UPDATE = 16'h0008;
    localparam logic [15:0] ICP_AUTO = 16'h0010;

    wire         ref_clk, fbclk, early, phase_ok;
    wire  [3:0]  band, icp;
    wire         cp_en, hold, hold_high, hold_low;
    wire  [4:0]  mod;
    wire  [6:0]  residue;
    wire  [1:0]  range_bits;
    wire  [15:0] cfg_rdata;
    wire         lock, cal_fail;

    logic        rst_n = 1'bx;
    logic        cfg_we = 1'b0;
    logic [2:0]  cfg_addr = 3'd0;
    logic [15:0] cfg_wdata = 16'd0;

    pll_model u_model (
        .ref_clk(ref_clk), .fbclk(fbclk), .early(early), .phase_ok(phase_ok),
        .band(band), .icp(icp), .cp_en(cp_en), .hold(hold), .hold_high(hold_high), .hold_low(hold_low), .mod(mod), .residue(residue),
        .range_bits(range_bits)
    );

    kerfrac_logic u_logic (
        .REF(ref_clk), .RST_N(rst_n),
        .CFG_WE(cfg_we), .CFG_ADDR(cfg_addr), .CFG_WDATA(cfg_wdata), .CFG_RDATA(cfg_rdata),
        .LOCK(lock), .CAL_FAIL(cal_fail),
        .BAND(band), .ICP(icp), .CP_EN(cp_en), .HOLD(hold), .HOLD_HIGH(hold_high), .HOLD_LOW(hold_low), .MOD(mod), .RESIDUE(residue),
        .RANGE(range_bits), .FBCLK(fbclk), .EARLY(early), .PHASE_OK(phase_ok)
    );

    // Count band searches and checks, which the bench reports
    int searches = 0;
    int checks = 0;
    always @(posedge ref_clk) begin
        if (u_logic.search_start) searches += 1;
        if (u_logic.check_start) checks += 1;
    end

    task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        cfg_we = 1'b1;
        cfg_addr = address;
        cfg_wdata = data;
        @(negedge ref_clk);
        cfg_we = 1'b0;
    endtask

    // Wait for LOCK up to a time, and return when it came, or -1
    task automatic wait_lock(input real limit, output real came);
        came = -1.0;
        while ($realtime < limit && lock !== 1'b1) @(posedge ref_clk);
        if (lock === 1'b1) came = $realtime;
    endtask

    // Write N.F and UPDATE, and return the reference edge that takes UPDATE
    task automatic update_to(input int n_new, input int f_new, input int control, output real taken);
        write_reg(ADDR_N, 16'(n_new));
        write_reg(ADDR_F, 16'(f_new));
        @(negedge ref_clk);
        cfg_we = 1'b1;
        cfg_addr = ADDR_CTRL;
        cfg_wdata = UPDATE | ICP_AUTO | 16'(control);
        @(posedge ref_clk);
        taken = $realtime;
        @(negedge ref_clk);
        cfg_we = 1'b0;
    endtask

    initial begin
        int n0, f0, n1, f1, n2, f2, preset_band, control, searches_before, checks_before, band_before;
        real start_lock, update_at, relock, lock_wait, hold_time, after;
        bit second;

        if (!($value$plusargs("n0=%d", n0) && $value$plusargs("f0=%d", f0) && $value$plusargs("n1=%d", n1)
              && $value$plusargs("f1=%d", f1) && $value$plusargs("control=%d", control)
              && $value$plusargs("lock_wait=%f", lock_wait) && $value$plusargs("hold_time=%f", hold_time)
              && $value$plusargs("after=%f", after))) begin
            $display("Error: tb_retune: plusargs n0, f0, n1, f1, control, lock_wait, hold_time and after are needed");
            $finish;
        end
        if (!$value$plusargs("band=%d", preset_band)) preset_band = -1;
        second = $value$plusargs("n2=%d", n2) && $value$plusargs("f2=%d", f2);

        // Reset from an unknown level before the model reads its inputs, then release it on REF
        #(0.5e-12);
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // Start at the first N.F and wait for LOCK
        write_reg(ADDR_N, 16'(n0));
        write_reg(ADDR_F, 16'(f0));
        if (preset_band >= 0) write_reg(ADDR_BAND, 16'(preset_band));
        write_reg(ADDR_CTRL, START | ICP_AUTO | 16'(control));
        wait_lock($realtime + lock_wait, start_lock);
        if (start_lock < 0.0) begin
            $display("Error: tb_retune: no LOCK within %.3e s of START", lock_wait);
            $finish;
        end
        #(hold_time);

        // With a second change, make the first and wait for LOCK again
        if (second) begin
            update_to(n1, f1, control, update_at);
            repeat (8) @(posedge ref_clk);
            wait_lock(update_at + after, relock);
            if (relock < 0.0) begin
                $display("Error: tb_retune: no LOCK within %.3e s of the first UPDATE", after);
                $finish;
            end
            #(hold_time);
            n1 = n2;
            f1 = f2;
        end
        band_before = int'(band);
        searches_before = searches;
        checks_before = checks;

        // Change N.F, timed at the reference edge that takes UPDATE
        update_to(n1, f1, control, update_at);

        // LOCK must drop, and may return only once the loop has settled
        repeat (8) @(posedge ref_clk);
        if (lock !== 1'b0) $display("Error: tb_retune: LOCK still high 8 cycles after UPDATE");
        wait_lock(update_at + after, relock);
        #(update_at + after - $realtime);
        $display("retune start_lock_s %.12e update_s %.12e relock_s %.12e band_before %0d band_after %0d searches %0d checks %0d gain %0d",
                 start_lock, update_at, relock, band_before, band, searches - searches_before,
                 checks - checks_before, u_logic.gain_fb);
        $display("model run: %0d FBCLK edges, %0d assertion failures, VCTRL %.4f V, %.6e Hz",
                 u_model.fbclk_edges, u_model.assert_failures, u_model.vctrl, u_model.freq_hz);
        $finish;
    end

endmodule

`default_nettype wire
