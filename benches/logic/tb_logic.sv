// Self-checking testbench of the control logic around the loop model
`timescale 1ns/1fs
`default_nettype none

module tb_logic #(
    parameter int CASE = 0
);

    localparam int CASE_INTEGER = 0;
    localparam int CASE_TRIM = 1;
    localparam int CASE_CAL_FAIL = 2;
    localparam int CASE_BAND_SEARCH = 3;
    localparam int CASE_KEPT_BAND = 4;
    localparam int CASE_CONFIG_ERROR = 5;
    localparam int CASE_PRESET = 6;
    localparam int CASE_LOCK_RULES = 7;
    localparam int CASE_RETUNE = 8;
    localparam int CASE_BAND_CHANGE = 9;
    localparam int CASE_DRIFT = 10;
    localparam int CASE_N_FIRST = 11;
    localparam int CASE_F_FIRST = 12;
    localparam int CASE_NEAR_H = 13;
    localparam int CASE_PAIRING = 14;
    localparam int CASE_MOVED = 15;
    localparam int CASE_NEAR_INTEGER = 16;

    // Converter 5% slow for the trim, 20% slow for the failing calibration, 5% fast for the pairing
    localparam real DTC_GAIN = CASE == CASE_TRIM ? 0.95 : (CASE == CASE_CAL_FAIL ? 0.8
                               : (CASE == CASE_PAIRING ? 1.05 : 1.0));
    localparam real BBPD_OFFSET = 1.0e-12;

    // Pairing case: N = 8 + 4100/8192, where the residue's MSB alternates from one edge to the
    // next, so an update that pairs EARLY with the residue of the edge before or after its own
    // reverses. The converter's latency is cut to 100 ps at the range table's RANGE 3, so FBCLK
    // comes after FB and after EARLY's change for most codes, as at ff and N = 8 but further.
    localparam int PAIRING_N = 8;
    localparam int PAIRING_F = 4100;
    localparam real PAIRING_LATENCY = 100e-12;
    localparam int PAIRING_RANGE = 3;
    localparam real DTC_LATENCY = CASE == CASE_PAIRING ? PAIRING_LATENCY : `PLL_DTC_LATENCY;
    localparam int DTC_RANGE = CASE == CASE_PAIRING ? PAIRING_RANGE : `PLL_DTC_RANGE;

    // Least time between the LMS's sample of EARLY and a change of EARLY, in ns
    localparam real SEPARATION_LIMIT = 0.2;

    localparam real F_REF = 250.0e6;
    localparam real PPM_LIMIT = 100.0;
    localparam int AVERAGE_CYCLES = 256;
    localparam int LOCK_WAIT_CYCLES = 12000;

    // Frequency changes: 10% within band 11, from 11 + 4260/8192 to 12 + 5505/8192, 4.2% below
    // and 5.3% above the band's stored count, so that both lie within H of it
    localparam int RETUNE_N0 = 11;
    localparam int RETUNE_F0 = 4260;
    localparam int RETUNE_N1 = 12;
    localparam int RETUNE_F1 = 5505;
    localparam int SETTLE_WINDOW = 8;

    // Change of 10% from 12.5 to 13.75, whose distance from the stored count lies near H
    localparam int NEAR_N0 = 12;
    localparam int NEAR_F0 = 4096;
    localparam int NEAR_N1 = 13;
    localparam int NEAR_F1 = 6144;

    // Band-change case: aim this share beyond the top of the band's control window
    localparam real BEYOND_WINDOW = 0.01;

    // Die heating: the ring slows by DRIFT_RATE of its frequency a reference cycle, to DRIFT_END.
    // The rate is far above a real die's but still leaves the loop's tracking error near 30 ps.
    // The moved-band case stops 8% down, beyond the ring's measured drift.
    localparam real DRIFT_RATE = 2.0e-5;
    localparam real DRIFT_END = CASE == CASE_MOVED ? 0.92 : 0.7;

    // Moved-band case: aim 12% of the target above the stored count, which the band reaches
    // before the die heats and no longer after
    localparam real MOVED_SHARE = 0.12;

    localparam logic [2:0] ADDR_N = 3'd0;
    localparam logic [2:0] ADDR_F = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_ICP = 3'd3;
    localparam logic [2:0] ADDR_GAIN = 3'd4;
    localparam logic [2:0] ADDR_CTRL = 3'd5;
    localparam logic [2:0] ADDR_STATUS = 3'd6;

    localparam logic [15:0] START = 16'h0001;
    localparam logic [15:0] PRESET = 16'h0002;
    localparam logic [15:0] LMS_EN = 16'h0004;
    localparam logic [15:0] UPDATE = 16'h0008;
    localparam logic [15:0] ICP_AUTO = 16'h0010;

    localparam int STATUS_LOCK = 0;
    localparam int STATUS_CAL_FAIL = 1;
    localparam int STATUS_BUSY = 2;
    localparam int STATUS_BAND_DONE = 3;
    localparam int STATUS_CFG_ERR = 4;

    wire         ref_clk;
    wire         fbclk;
    wire         early;
    wire         phase_ok;
    wire  [3:0]  band;
    wire  [3:0]  icp;
    wire         cp_en;
    wire         hold, hold_high, hold_low;
    wire  [4:0]  mod;
    wire  [6:0]  residue;
    wire  [1:0]  range_bits;
    wire  [15:0] cfg_rdata;
    wire         lock;
    wire         cal_fail;

    logic        rst_n = 1'bx;
    logic        cfg_we = 1'b0;
    logic [2:0]  cfg_addr = 3'd0;
    logic [15:0] cfg_wdata = 16'd0;

    pll_model #(
        .DTC_GAIN(DTC_GAIN), .DTC_LATENCY(DTC_LATENCY), .DTC_RANGE(DTC_RANGE), .BBPD_OFFSET(BBPD_OFFSET)
    ) u_model (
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

    // Lock detection on its own for the lock rules
    logic        rule_enable = 1'b0;
    logic        rule_clear = 1'b0;
    logic        rule_phase_ok = 1'b0;
    int          rule_step = 64;
    logic [11:0] rule_count = 12'd0;
    logic [11:0] rule_sampled = 12'd0;
    int          rule_phase = 0;
    wire         rule_locked;

    // The pump current that the table gives for the band and N in force
    wire  [3:0]  icp_expected;
    icp_table u_icp_expected (.band(band), .n(u_logic.n_active), .icp(icp_expected));

    lock_detect u_rule_lock (
        .REF(ref_clk), .RST_N(rst_n), .enable(rule_enable), .clear(rule_clear), .count(rule_sampled),
        .phase_ok(rule_phase_ok), .locked(rule_locked)
    );

    // Spread rule_step edges over each window of 64 cycles, sampled on REF's falling edge
    always @(negedge ref_clk) begin
        rule_phase = (rule_phase + 1) % 64;
        rule_count = rule_count + 12'(rule_step / 64) + 12'(rule_phase == 0 ? rule_step % 64 : 0);
        rule_sampled <= rule_count;
    end

    string case_name;
    int    failures = 0;
    int    cycle = 0;
    real   target_hz = 12.0 * F_REF;
    int    target_cycle = 0;
    int    searches = 0;
    int    checks = 0;
    int    closes = 0;
    int    gain_changes = 0;
    int    lock_errors = 0;
    real   worst_lock_ppm = 0.0;
    real   band_seen [0:15];
    bit    band_measured [0:15];

    // Frequency averaged over the last 256 reference cycles
    real   history [0:AVERAGE_CYCLES-1];
    real   history_sum = 0.0;
    int    history_count = 0;
    real   average_hz = 0.0;

    // Check one condition and print its result
    task automatic check(input string name, input bit ok, input string detail);
        $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
        if (!ok) failures += 1;
    endtask

    function automatic real ppm(input real f, input real target);
        return (f - target) / target * 1.0e6;
    endfunction

    function automatic real abs_real(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Watch frequency, lock, searches and the gain on every reference cycle
    always @(negedge ref_clk) begin
        cycle += 1;
        history_sum += u_model.freq_avg_hz - history[cycle % AVERAGE_CYCLES];
        history[cycle % AVERAGE_CYCLES] = u_model.freq_avg_hz;
        if (history_count < AVERAGE_CYCLES) history_count += 1;
        average_hz = history_sum / AVERAGE_CYCLES;

        if (u_logic.search_start) searches += 1;
        if (u_logic.check_start) checks += 1;

        // LOCK must never stand above 100 ppm of the N.F in force
        if (lock === 1'b1 && cycle > target_cycle + 8) begin
            if (history_count < AVERAGE_CYCLES || abs_real(ppm(average_hz, target_hz)) > PPM_LIMIT) begin
                lock_errors += 1;
                if (lock_errors <= 3)
                    $display("note %s LOCK high at %.1f ppm, cycle %0d", case_name,
                             ppm(average_hz, target_hz), cycle);
            end
            if (abs_real(ppm(average_hz, target_hz)) > worst_lock_ppm)
                worst_lock_ppm = abs_real(ppm(average_hz, target_hz));
        end

        // Record each band's frequency while band search counts it
        if (hold === 1'b1 && u_logic.u_band_search.state == u_logic.u_band_search.COUNT) begin
            band_seen[band] = u_model.freq_hz;
            band_measured[band] = 1'b1;
        end
    end

    always @(u_logic.gain_fb) if (rst_n === 1'b1) gain_changes += 1;

    // Count preset loads of GAIN in the feedback domain
    int    gain_loads = 0;
    always @(posedge u_logic.gain_load_fb) if (rst_n === 1'b1) gain_loads += 1;

    // Settling after UPDATE, from the oscillator's cycle count over the last 8 reference cycles.
    // Times are in seconds, as in the model.
    real   count_cycles [0:SETTLE_WINDOW];
    real   count_times [0:SETTLE_WINDOW];
    int    counts_taken = 0;
    real   update_time = -1.0;
    real   settled_time = -1.0;
    real   lock_rise_time = -1.0;
    real   worst_settle_ppm = 0.0;
    bit    left_target = 1'b0;
    bit    lock_dropped = 1'b0;

    // Take the time of each UPDATE write
    always @(posedge ref_clk) begin
        if (cfg_we === 1'b1 && cfg_addr == ADDR_CTRL && (cfg_wdata & UPDATE) != 16'd0) begin
            update_time = $realtime * 1.0e-9;
            settled_time = -1.0;
            lock_rise_time = -1.0;
            worst_settle_ppm = 0.0;
            left_target = 1'b0;
            lock_dropped = 1'b0;
        end
    end

    always @(negedge ref_clk) begin
        real error_ppm;
        for (int k = 0; k < SETTLE_WINDOW; k++) begin
            count_cycles[k] = count_cycles[k + 1];
            count_times[k] = count_times[k + 1];
        end
        count_cycles[SETTLE_WINDOW] = u_model.last_ref_cycles;
        count_times[SETTLE_WINDOW] = u_model.last_ref_time;
        counts_taken += 1;

        // The run that stays within 100 ppm starts at the first window to end inside it
        if (update_time >= 0.0 && counts_taken > SETTLE_WINDOW && count_times[SETTLE_WINDOW] > update_time) begin
            error_ppm = abs_real(ppm((count_cycles[SETTLE_WINDOW] - count_cycles[0])
                                     / (count_times[SETTLE_WINDOW] - count_times[0]), target_hz));
            if (error_ppm > worst_settle_ppm) worst_settle_ppm = error_ppm;
            if (error_ppm > PPM_LIMIT) begin
                left_target = 1'b1;
                settled_time = -1.0;
            end else if (settled_time < 0.0) begin
                settled_time = count_times[SETTLE_WINDOW];
            end
        end

        // Note when LOCK first rises after it has dropped
        if (update_time >= 0.0 && lock === 1'b0) lock_dropped = 1'b1;
        if (lock_dropped && lock === 1'b1 && lock_rise_time < 0.0) lock_rise_time = $realtime * 1.0e-9;
    end

    // Die heating in the drift case. Only this block names the model's band_scale.
    bit    drift_on = 1'b0;
    real   drift_scale = 1.0;

    if (CASE == CASE_DRIFT || CASE == CASE_MOVED) begin : g_drift
        always @(negedge ref_clk) begin
            if (drift_on && drift_scale > DRIFT_END) begin
                drift_scale -= DRIFT_RATE;
                if (drift_scale < DRIFT_END) drift_scale = DRIFT_END;
                u_model.band_scale = drift_scale;
            end
        end
    end

    // Timing of EARLY against its sample on REF's falling edge, and of FBCLK against FB, in lock.
    // Times are in ns. FB and FBCLK of one divider edge lie within a reference half period.
    real   early_change_time = -1.0;
    real   early_sample_time = -1.0;
    real   least_separation = 1.0e9;
    real   fb_time = -1.0e9;
    real   fbclk_time = -1.0e9;
    real   least_lead = 1.0e9;
    real   most_lead = -1.0e9;
    int    leads_after_early = 0;

    always @(early) begin
        early_change_time = $realtime;
        if (lock === 1'b1 && early_sample_time >= 0.0 && $realtime - early_sample_time < least_separation)
            least_separation = $realtime - early_sample_time;
    end

    always @(negedge ref_clk) begin
        early_sample_time = $realtime;
        if (lock === 1'b1 && early_change_time >= 0.0 && $realtime - early_change_time < least_separation)
            least_separation = $realtime - early_change_time;
    end

    task automatic take_lead(input real lead);
        if (lock !== 1'b1 || abs_real(lead) > 0.5 / F_REF * 1.0e9) return;
        if (lead < least_lead) least_lead = lead;
        if (lead > most_lead) most_lead = lead;
        if (lead > u_model.EARLY_DELAY * 1.0e9) leads_after_early += 1;
    endtask

    always @(posedge u_model.fb) begin
        fb_time = $realtime;
        take_lead(fbclk_time - fb_time);
    end

    always @(posedge fbclk) begin
        fbclk_time = $realtime;
        take_lead(fbclk_time - fb_time);
    end

    // Count each close of the loop
    always @(posedge cp_en) if (rst_n === 1'b1) closes += 1;

    // Flag two holds at once, sampled away from REF's rising edge
    always @(negedge ref_clk)
        if (int'(hold === 1'b1) + int'(hold_high === 1'b1) + int'(hold_low === 1'b1) > 1)
            check("one_hold", 1'b0, $sformatf("HOLD %0d, HOLD_HIGH %0d, HOLD_LOW %0d", hold, hold_high, hold_low));

    // Register access on REF's falling edge
    task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        cfg_we = 1'b1;
        cfg_addr = address;
        cfg_wdata = data;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_wdata = 16'd0;
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        #1;
        data = cfg_rdata;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Wait for LOCK and return the cycles taken, or -1
    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                taken = i;
                break;
            end
        end
    endtask

    task automatic wait_rule_lock(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            if (rule_locked === 1'b1) begin
                taken = i;
                break;
            end
        end
    endtask

    task automatic set_target(input int n, input int f);
        target_hz = (n + f / 8192.0) * F_REF;
        target_cycle = cycle;
    endtask

    task automatic clear_seen();
        for (int b = 0; b < 16; b++) band_measured[b] = 1'b0;
    endtask

    // The chosen band must be the nearer of the two that enclose the target
    task automatic check_band_choice(input string name);
        int chosen;
        bit ok;
        string detail;
        chosen = band;
        ok = band_measured[chosen];
        for (int b = chosen - 1; b <= chosen + 1; b += 2) begin
            if (b >= 0 && b < 16 && band_measured[b]
                && abs_real(band_seen[b] - target_hz) < abs_real(band_seen[chosen] - target_hz) * 0.995)
                ok = 1'b0;
        end
        if (chosen > 0 && chosen < 15)
            ok = ok && (band_measured[chosen - 1] || band_measured[chosen + 1]);
        detail = $sformatf("band %0d at %.4f GHz for %.4f GHz", chosen, band_seen[chosen] / 1.0e9,
                           target_hz / 1.0e9);
        check(name, ok, detail);
    endtask

    task automatic check_frequency(input string name);
        check(name, history_count == AVERAGE_CYCLES && abs_real(ppm(average_hz, target_hz)) <= PPM_LIMIT,
              $sformatf("%.2f ppm", ppm(average_hz, target_hz)));
    endtask

    task automatic check_range(input string name);
        logic [1:0] expected;
        expected = u_logic.range_bits;
        check(name, range_bits === expected, $sformatf("RANGE %0d for band %0d, N %0d", range_bits,
              band, u_logic.n_active));
    endtask

    task automatic check_icp(input string name);
        check(name, icp === icp_expected, $sformatf("ICP %0d for band %0d, N %0d, table %0d", icp, band,
              u_logic.n_active, icp_expected));
    endtask

    task automatic reset_logic();
        @(negedge ref_clk);
        rst_n = 1'b0;
        wait_cycles(8);
        @(negedge ref_clk);
        rst_n = 1'b1;
        wait_cycles(8);
    endtask

    task automatic start_loop(input int n, input int f, input logic [15:0] control);
        write_reg(ADDR_N, 16'(n));
        write_reg(ADDR_F, 16'(f));
        set_target(n, f);
        clear_seen();
        write_reg(ADDR_CTRL, START | ICP_AUTO | control);
    endtask

    // UPDATE must drop LOCK within a few cycles
    task automatic update_loop(input int n, input int f);
        write_reg(ADDR_CTRL, UPDATE | LMS_EN | ICP_AUTO);
        set_target(n, f);
        clear_seen();
        wait_cycles(4);
        check("lock_drops", lock === 1'b0, "");
    endtask

    // A START or UPDATE with N.F outside 8.0 to 16.0 sets CFG_ERR and changes nothing
    task automatic check_refused(input string name, input logic [15:0] control, input int n_in_force,
                                 input int f_in_force, input int searches_before);
        logic [15:0] status;
        logic [15:0] ctrl;
        write_reg(ADDR_CTRL, control);
        wait_cycles(8);
        read_reg(ADDR_STATUS, status);
        read_reg(ADDR_CTRL, ctrl);
        check(name, status[STATUS_CFG_ERR] === 1'b1 && lock === 1'b1 && hold === 1'b0
              && searches == searches_before && int'(u_logic.n_active) == n_in_force
              && int'(u_logic.f_active) == f_in_force && ctrl == (LMS_EN | ICP_AUTO),
              $sformatf("CFG_ERR %0d, LOCK %0d, %0d searches, N.F in force %0d + %0d/8192, CTRL %0h",
                        status[STATUS_CFG_ERR], lock, searches, u_logic.n_active, u_logic.f_active, ctrl));
    endtask

    // A write held without CFG_ERR reads back as written
    task automatic check_held(input string name, input logic [2:0] address, input logic [15:0] written);
        logic [15:0] status;
        logic [15:0] value;
        read_reg(ADDR_STATUS, status);
        read_reg(address, value);
        check(name, status[STATUS_CFG_ERR] === 1'b0 && value == written,
              $sformatf("CFG_ERR %0d, reads %0d", status[STATUS_CFG_ERR], value));
    endtask

    // Change to a new N.F through band search and lock there. A count of the band in use,
    // which fails, may come first.
    task automatic search_and_lock(input string name, input int n, input int f);
        int taken;
        int earlier_searches;
        earlier_searches = searches;
        update_loop(n, f);
        wait_cycles(400);
        check({"search_", name}, searches == earlier_searches + 1 && hold === 1'b1, $sformatf("%0d searches", searches));
        wait_lock(LOCK_WAIT_CYCLES, taken);
        check({"lock_", name}, taken >= 0 && searches == earlier_searches + 1 && int'(u_logic.n_active) == n
              && int'(u_logic.f_active) == f,
              $sformatf("%0d cycles, %0d searches, N.F in force %0d + %0d/8192", taken, searches,
                        u_logic.n_active, u_logic.f_active));
        check_band_choice({"band_", name});
        check_range({"range_", name});
        wait_cycles(AVERAGE_CYCLES);
        check_frequency({"frequency_", name});
    endtask

    // A change that the band in use reaches: one count at the window's edge, the band kept
    task automatic count_and_keep(input string name, input int n, input int f);
        int taken;
        int earlier_searches;
        int earlier_checks;
        int earlier_band;
        earlier_searches = searches;
        earlier_checks = checks;
        earlier_band = band;
        update_loop(n, f);
        wait_cycles(100);
        check({"count_", name}, checks == earlier_checks + 1 && searches == earlier_searches && hold === 1'b0
              && (hold_high === 1'b1) != (hold_low === 1'b1),
              $sformatf("%0d checks, %0d searches, HOLD %0d, HOLD_HIGH %0d, HOLD_LOW %0d", checks, searches, hold,
                        hold_high, hold_low));
        wait_lock(LOCK_WAIT_CYCLES, taken);
        check({"lock_", name}, taken >= 0 && searches == earlier_searches && band == earlier_band
              && int'(u_logic.n_active) == n && int'(u_logic.f_active) == f,
              $sformatf("%0d cycles, %0d searches, band %0d after %0d, N.F in force %0d + %0d/8192", taken, searches,
                        band, earlier_band, u_logic.n_active, u_logic.f_active));
        check({"band_reaches_", name}, u_model.band_freq(band, u_model.V_LOW) < target_hz
              && u_model.band_freq(band, u_model.V_HIGH) > target_hz,
              $sformatf("band %0d from %.4f to %.4f GHz for %.4f GHz", band,
                        u_model.band_freq(band, u_model.V_LOW) / 1.0e9,
                        u_model.band_freq(band, u_model.V_HIGH) / 1.0e9, target_hz / 1.0e9));
        check_range({"range_", name});
        wait_cycles(AVERAGE_CYCLES);
        check_frequency({"frequency_", name});
    endtask

    // Settling of the last UPDATE, LOCK rising only after it
    task automatic check_settling(input string name);
        check(name, left_target && settled_time > update_time && lock_rise_time >= settled_time && lock === 1'b1,
              $sformatf("left %0d, settled %.3f us, LOCK %.3f us after UPDATE, worst %.0f ppm", left_target,
                        (settled_time - update_time) * 1.0e6, (lock_rise_time - update_time) * 1.0e6,
                        worst_settle_ppm));
    endtask

    // Aim above the band's stored count by a share of the target
    task automatic aim_from_stored(input real share, output int n, output int f);
        real stored_hz;
        real nf;
        stored_hz = real'(u_logic.u_band_search.stored) / (8192.0 * 256.0) * F_REF;
        nf = stored_hz / (1.0 - share) / F_REF;
        n = int'($floor(nf));
        f = int'((nf - n) * 8192.0);
    endtask

    task automatic finish();
        logic [15:0] status;
        read_reg(ADDR_STATUS, status);
        check("model_assertions", u_model.assert_failures == 0,
              $sformatf("%0d model assertions", u_model.assert_failures));
        check("lock_frequency", lock_errors == 0,
              $sformatf("%0d cycles of LOCK above 100 ppm, worst %.2f ppm", lock_errors, worst_lock_ppm));
        $display("case %s end failures %0d cal_fail %0d cycles %0d", case_name, failures,
                 status[STATUS_CAL_FAIL] && cal_fail, cycle);
        $finish;
    endtask

    // Cases
    initial begin
        int taken;
        int earlier;
        logic [15:0] value;
        logic [15:0] saved [0:3];
        real short_nf;
        int short_n;
        int short_f;
        int gain_before;
        int loads_before;

        for (int i = 0; i < AVERAGE_CYCLES; i++) history[i] = 0.0;
        clear_seen();
        case (CASE)
            CASE_INTEGER:      case_name = "integer";
            CASE_TRIM:         case_name = "trim";
            CASE_CAL_FAIL:     case_name = "calibration_failure";
            CASE_BAND_SEARCH:  case_name = "band_search";
            CASE_KEPT_BAND:    case_name = "kept_band";
            CASE_CONFIG_ERROR: case_name = "config_error";
            CASE_PRESET:       case_name = "preset";
            CASE_LOCK_RULES:   case_name = "lock_rules";
            CASE_RETUNE:       case_name = "retune";
            CASE_BAND_CHANGE:  case_name = "band_change";
            CASE_DRIFT:        case_name = "drift";
            CASE_N_FIRST:      case_name = "n_first";
            CASE_F_FIRST:      case_name = "f_first";
            CASE_NEAR_H:       case_name = "near_h";
            CASE_PAIRING:      case_name = "pairing";
            CASE_MOVED:        case_name = "moved_band";
            CASE_NEAR_INTEGER: case_name = "near_integer";
            default:           case_name = "unknown";
        endcase

        // Reset from an unknown level before the model reads its inputs
        #0.0005;
        rst_n = 1'b0;
        wait_cycles(8);
        @(negedge ref_clk);
        rst_n = 1'b1;
        wait_cycles(8);

        case (CASE)
            // Integer mode: the LMS must hold GAIN and never raise CAL_FAIL
            CASE_INTEGER: begin
                start_loop(12, 0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock", taken >= 0, $sformatf("%0d cycles", taken));
                check_frequency("frequency");
                earlier = gain_changes;
                wait_cycles(3000);
                read_reg(ADDR_GAIN, value);
                check("gain_held", value == 16'd2048 && gain_changes == earlier,
                      $sformatf("GAIN %0d, %0d changes", value, gain_changes - earlier));
                check("no_cal_fail", cal_fail === 1'b0, "");
                check("lock_kept", lock === 1'b1, "");
            end

            // Near an integer the residue's sign changes too slowly for the trim, so GAIN is held
            // through a change onto 12 + 64/8192 and after it
            CASE_NEAR_INTEGER: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                wait_cycles(1000);
                write_reg(ADDR_F, 16'd64);
                update_loop(12, 64);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock", taken >= 0, $sformatf("%0d cycles", taken));
                gain_before = int'(u_logic.gain_fb);
                earlier = gain_changes;
                wait_cycles(6000);
                check("gain_held", int'(u_logic.gain_fb) == gain_before && gain_changes == earlier,
                      $sformatf("GAIN %0d at relock, %0d at the end, %0d changes", gain_before, u_logic.gain_fb,
                                gain_changes - earlier));
                check("no_cal_fail", cal_fail === 1'b0, "");
                check("lock_kept", lock === 1'b1, "");
                check_frequency("frequency");
            end

            // Fractional mode with the converter 5% slow: GAIN moves to about 2156
            CASE_TRIM: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock", taken >= 0, $sformatf("%0d cycles", taken));
                wait_cycles(6000);
                read_reg(ADDR_GAIN, value);
                check("gain_trimmed", value >= 16'd2131 && value <= 16'd2181,
                      $sformatf("GAIN %0d against 2156", value));
                check("no_cal_fail", cal_fail === 1'b0, "");
                check("lock_kept", lock === 1'b1, "");
                check_frequency("frequency");
            end

            // Converter 20% slow: GAIN clips at 2304 and CAL_FAIL must rise
            CASE_CAL_FAIL: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock", taken >= 0, $sformatf("%0d cycles", taken));
                for (int i = 0; i < 20000 && cal_fail !== 1'b1; i++) @(posedge ref_clk);
                read_reg(ADDR_GAIN, value);
                check("cal_fail", cal_fail === 1'b1, $sformatf("GAIN %0d at cycle %0d", value, cycle));
                check("gain_at_limit", value >= 16'd2300, $sformatf("GAIN %0d", value));
                wait_cycles(200);
                check("cal_fail_stays", cal_fail === 1'b1, "");
            end

            // Band search at N = 8 + 8191/8192, then changes to N = 16 and to N.F = 8.0
            CASE_BAND_SEARCH: begin
                start_loop(8, 8191, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_low", taken >= 0, $sformatf("%0d cycles", taken));
                check_band_choice("band_low");
                check_frequency("frequency_low");
                check_range("range_low");
                check_icp("icp_low");
                check("one_search", searches == 1, $sformatf("%0d searches", searches));

                write_reg(ADDR_F, 16'd0);
                write_reg(ADDR_N, 16'd16);
                update_loop(16, 0);
                wait_cycles(100);
                check("search_at_update", searches == 2 && hold === 1'b1, $sformatf("%0d searches", searches));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_high", taken >= 0 && searches == 2,
                      $sformatf("%0d cycles, %0d searches", taken, searches));
                check_band_choice("band_high");
                check_frequency("frequency_high");
                check_range("range_high");
                check_icp("icp_high");

                // A fraction written at N = 16 is held, and UPDATE refuses the pair
                write_reg(ADDR_F, 16'd8191);
                check_held("f_held_at_16", ADDR_F, 16'd8191);
                check_refused("update_refused_at_16", UPDATE | LMS_EN, 16, 0, 2);

                // The bottom of the range, N.F = 8.0, searched again from N = 16
                write_reg(ADDR_F, 16'd0);
                write_reg(ADDR_N, 16'd8);
                update_loop(8, 0);
                wait_cycles(100);
                check("search_at_8", searches == 3 && hold === 1'b1, $sformatf("%0d searches", searches));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_8", taken >= 0 && searches == 3, $sformatf("%0d cycles, %0d searches", taken, searches));
                check_band_choice("band_8");
                check_frequency("frequency_8");
                check_range("range_8");
                check_icp("icp_8");
            end

            // A kept band 0.1% short of its target: LOCK stays low and band search reruns
            CASE_KEPT_BAND: begin
                start_loop(9, 0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                earlier = band;

                // Aim 0.1% above the band's top with VCTRL at the rail. The model's bands reach
                // far beyond H, so the keep decision is forced, as a half-span set too wide would make it.
                short_nf = 1.001 * u_model.band_freq(band, u_model.VDD) / F_REF;
                short_n = int'($floor(short_nf));
                short_f = int'((short_nf - short_n) * 8192.0);
                write_reg(ADDR_N, 16'(short_n));
                write_reg(ADDR_F, 16'(short_f));
                force u_logic.keep = 1'b1;
                update_loop(short_n, short_f);
                wait_cycles(8);
                release u_logic.keep;
                check("band_kept", band == earlier && hold === 1'b0 && searches == 1,
                      $sformatf("band %0d, %0d searches, N %0d, F %0d", band, searches, short_n, short_f));
                check_range("range_kept");
                check_icp("icp_kept");
                wait_lock(3900, taken);
                check("no_lock_while_short", taken < 0 && searches == 1,
                      $sformatf("LOCK after %0d cycles, %0d searches, VCTRL %.3f V", taken, searches,
                                u_model.vctrl));
                wait_cycles(200);
                check("search_rerun", searches == 2, $sformatf("%0d searches", searches));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_after_search", taken >= 0 && band != earlier,
                      $sformatf("%0d cycles, band %0d", taken, band));
                check_frequency("frequency");
            end

            // Words too wide for their field are refused at the write, and START or UPDATE with
            // N.F outside 8.0 to 16.0 is refused; neither changes anything
            CASE_CONFIG_ERROR: begin
                read_reg(ADDR_CTRL, value);
                read_reg(ADDR_ICP, saved[0]);
                check("icp_auto_at_reset", value[4] === 1'b1 && saved[0] == 16'd0,
                      $sformatf("CTRL %0h, ICP register %0d", value, saved[0]));
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock", taken >= 0, $sformatf("%0d cycles", taken));
                for (int a = 0; a < 4; a++) read_reg(3'(a), saved[a]);

                write_reg(ADDR_N, 16'd7);
                check_held("n_below_held", ADDR_N, 16'd7);
                check_refused("n_below", UPDATE | LMS_EN, 12, 2592, 1);
                write_reg(ADDR_ICP, saved[ADDR_ICP]);
                read_reg(ADDR_STATUS, value);
                check("cfg_err_clears", value[STATUS_CFG_ERR] === 1'b0, "");

                write_reg(ADDR_N, 16'd17);
                check_held("n_above_held", ADDR_N, 16'd17);
                check_refused("n_above", UPDATE | LMS_EN, 12, 2592, 1);

                write_reg(ADDR_N, 16'd16);
                check_held("n_16_held", ADDR_N, 16'd16);
                check_refused("n_16_with_fraction", UPDATE | LMS_EN, 12, 2592, 1);
                check_refused("start_n_16_with_fraction", START | LMS_EN, 12, 2592, 1);

                // A refused CTRL word leaves LMS_EN as it was
                check_refused("lms_en_kept", UPDATE, 12, 2592, 1);
                write_reg(ADDR_N, saved[ADDR_N]);

                write_reg(ADDR_N, 16'h010C);
                read_reg(ADDR_STATUS, value);
                check("n_wide_word", value[STATUS_CFG_ERR] === 1'b1, "");
                write_reg(ADDR_ICP, saved[ADDR_ICP]);

                write_reg(ADDR_F, 16'd8192);
                read_reg(ADDR_STATUS, value);
                check("f_above", value[STATUS_CFG_ERR] === 1'b1, "");
                write_reg(ADDR_ICP, saved[ADDR_ICP]);

                write_reg(ADDR_GAIN, 16'd3000);
                read_reg(ADDR_STATUS, value);
                check("gain_outside", value[STATUS_CFG_ERR] === 1'b1, "");

                // The LMS moves the gain read back, so the preset is compared instead
                for (int a = 0; a < 4; a++) begin
                    read_reg(3'(a), value);
                    check($sformatf("unchanged_%0d", a), value == saved[a],
                          $sformatf("%0d against %0d", value, saved[a]));
                end
                check("unchanged_gain_preset", u_logic.gain == 12'd2048, $sformatf("%0d", u_logic.gain));
                check("lock_kept", lock === 1'b1, "");

                // UPDATE after the refused writes keeps N.F
                update_loop(12, 2592);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock", taken >= 0 && searches == 1, $sformatf("%0d cycles, %0d searches", taken,
                      searches));
                check_frequency("frequency");

                // The ICP register takes over while ICP_AUTO is clear
                check_icp("icp_from_table");
                write_reg(ADDR_ICP, 16'd9);
                wait_cycles(2);
                check("icp_auto_keeps_table", icp === icp_expected && icp_expected != 4'd9,
                      $sformatf("ICP %0d, table %0d", icp, icp_expected));
                write_reg(ADDR_CTRL, LMS_EN);
                wait_cycles(2);
                read_reg(ADDR_CTRL, value);
                check("icp_override", icp === 4'd9 && value[4] === 1'b0,
                      $sformatf("ICP %0d, CTRL %0h", icp, value));
                write_reg(ADDR_CTRL, LMS_EN | ICP_AUTO);
                wait_cycles(2);
                check_icp("icp_auto_again");
            end

            // A preset band is checked by one count; a wrong one leads to band search
            CASE_PRESET: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_search", taken >= 0, $sformatf("%0d cycles", taken));
                earlier = band;

                reset_logic();
                searches = 0;
                checks = 0;
                closes = 0;
                write_reg(ADDR_BAND, 16'(earlier));
                start_loop(12, 2592, LMS_EN | PRESET);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_preset", taken >= 0 && searches == 0 && checks == 1 && closes == 1 && band == earlier,
                      $sformatf("%0d cycles, %0d searches, %0d checks, %0d closes", taken, searches, checks,
                                closes));
                check_frequency("frequency_preset");

                // The loop must not close on the wrong band
                reset_logic();
                searches = 0;
                checks = 0;
                closes = 0;
                write_reg(ADDR_BAND, 16'(earlier > 7 ? earlier - 4 : earlier + 4));
                start_loop(12, 2592, LMS_EN | PRESET);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_wrong_preset", taken >= 0 && searches == 1 && checks == 1 && closes == 1
                      && band == earlier, $sformatf("%0d cycles, %0d searches, %0d checks, %0d closes, band %0d",
                      taken, searches, checks, closes, band));
                check_frequency("frequency_wrong_preset");
            end

            // Lock detection alone, fed a counter that gains a given number each window
            CASE_LOCK_RULES: begin
                rule_enable = 1'b1;
                rule_step = 64;
                rule_phase_ok = 1'b1;
                wait_rule_lock(2000, taken);
                check("locks_after_512", taken >= 512 && taken <= 600, $sformatf("%0d cycles", taken));

                // One extra feedback edge in a window
                rule_step = 65;
                wait_cycles(64);
                rule_step = 64;
                wait_cycles(2);
                check("loses_on_65", rule_locked === 1'b0, "");
                wait_rule_lock(2000, taken);
                check("relocks", taken >= 0, $sformatf("%0d cycles", taken));

                // PHASE_OK low for 15 cycles in a row keeps lock, and for 16 drops it
                @(negedge ref_clk);
                rule_phase_ok = 1'b0;
                repeat (15) @(negedge ref_clk);
                rule_phase_ok = 1'b1;
                wait_cycles(4);
                check("keeps_on_15_low", rule_locked === 1'b1, "");
                @(negedge ref_clk);
                rule_phase_ok = 1'b0;
                repeat (16) @(negedge ref_clk);
                rule_phase_ok = 1'b1;
                wait_cycles(4);
                check("loses_on_16_low", rule_locked === 1'b0, "");
                wait_rule_lock(2000, taken);
                check("relocks_after_phase", taken >= 500, $sformatf("%0d cycles", taken));

                // One missing feedback edge in every eighth window
                rule_clear = 1'b1;
                wait_cycles(1);
                rule_clear = 1'b0;
                taken = -1;
                for (int w = 0; w < 40; w++) begin
                    rule_step = w % 8 == 7 ? 63 : 64;
                    wait_cycles(64);
                    if (rule_locked === 1'b1) taken = w;
                end
                rule_step = 64;
                check("slow_slip", rule_locked === 1'b0 && taken < 0, $sformatf("LOCK in window %0d", taken));

                // Counts right but PHASE_OK low once every 300 cycles
                taken = -1;
                for (int i = 0; i < 3000; i++) begin
                    rule_phase_ok = i % 300 != 299;
                    @(posedge ref_clk);
                    if (rule_locked === 1'b1) taken = i;
                end
                rule_phase_ok = 1'b1;
                check("phase_run", taken < 0, $sformatf("LOCK at %0d", taken));
            end

            // 10% change within one band: the band, the range table's row and GAIN are kept
            CASE_RETUNE: begin
                start_loop(RETUNE_N0, RETUNE_F0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                wait_cycles(1000);
                earlier = band;
                gain_before = int'(u_logic.gain_fb);
                loads_before = gain_loads;

                write_reg(ADDR_N, 16'(RETUNE_N1));
                write_reg(ADDR_F, 16'(RETUNE_F1));
                update_loop(RETUNE_N1, RETUNE_F1);
                wait_cycles(8);
                check("band_kept", band == earlier && hold === 1'b0 && searches == 1,
                      $sformatf("band %0d, %0d searches", band, searches));
                check_range("range_kept");
                check_icp("icp_kept");
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock", taken >= 0 && searches == 1, $sformatf("%0d cycles, %0d searches", taken, searches));
                check("gain_kept", gain_loads == loads_before && int'(u_logic.gain_fb) - gain_before <= 4
                      && gain_before - int'(u_logic.gain_fb) <= 4,
                      $sformatf("GAIN %0d before, %0d at relock, %0d loads", gain_before, u_logic.gain_fb,
                                gain_loads - loads_before));
                wait_cycles(1000);
                check_settling("settled_before_lock");
                check_frequency("frequency");
                $display("settle %s update_s %.12e target_hz %.3f settle_s %.12e", case_name, update_time,
                         target_hz, settled_time - update_time);
            end

            // A change just beyond the top of the band's control window: the band is counted at the
            // window's top, fails the count, and band search finds the next band
            CASE_BAND_CHANGE: begin
                real beyond_nf;

                start_loop(RETUNE_N0, RETUNE_F0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                earlier = band;

                beyond_nf = u_model.band_freq(band, u_model.V_HIGH) * (1.0 + BEYOND_WINDOW) / F_REF;
                short_n = int'($floor(beyond_nf));
                short_f = int'((beyond_nf - short_n) * 8192.0);
                write_reg(ADDR_N, 16'(short_n));
                write_reg(ADDR_F, 16'(short_f));
                update_loop(short_n, short_f);
                wait_cycles(100);
                check("check_at_update", checks == 1 && searches == 1 && hold_high === 1'b1 && hold === 1'b0,
                      $sformatf("%0d checks, %0d searches, HOLD_HIGH %0d, N %0d, F %0d", checks, searches,
                                hold_high, short_n, short_f));
                wait_cycles(300);
                check("search_after_check", checks == 1 && searches == 2 && hold === 1'b1 && hold_high === 1'b0,
                      $sformatf("%0d checks, %0d searches", checks, searches));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock", taken >= 0 && searches == 2 && band == earlier + 1,
                      $sformatf("%0d cycles, %0d searches, band %0d after %0d", taken, searches, band, earlier));
                check_band_choice("band_new");
                check_range("range_new");
                wait_cycles(500);
                check_settling("settled_before_lock");
                check_frequency("frequency");
            end

            // Die heating after a kept band: lock is lost in Run, and band search finds a faster band
            CASE_DRIFT: begin
                start_loop(RETUNE_N0, RETUNE_F0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                earlier = band;

                aim_from_stored(0.98 * u_logic.u_band_search.HALF_SPAN / 1024.0, short_n, short_f);
                write_reg(ADDR_N, 16'(short_n));
                write_reg(ADDR_F, 16'(short_f));
                update_loop(short_n, short_f);
                wait_cycles(8);
                check("band_kept", band == earlier && hold === 1'b0 && searches == 1,
                      $sformatf("band %0d, %0d searches, N %0d, F %0d", band, searches, short_n, short_f));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock", taken >= 0, $sformatf("%0d cycles", taken));
                wait_cycles(500);

                drift_on = 1'b1;
                taken = -1;
                for (int i = 0; i < 40000; i++) begin
                    @(posedge ref_clk);
                    if (lock !== 1'b1) begin
                        taken = i;
                        break;
                    end
                end
                check("lock_lost", taken >= 0 && searches == 1 && hold === 1'b0,
                      $sformatf("after %0d cycles, ring at %.4f, VCTRL %.3f V", taken, drift_scale, u_model.vctrl));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock_after_search", taken >= 0 && searches == 2 && band > earlier,
                      $sformatf("%0d cycles, %0d searches, band %0d after %0d, ring at %.4f", taken, searches, band,
                                earlier, drift_scale));
                check_band_choice("band_new");
                check_frequency("frequency");
            end

            // Into and out of N = 16 with N written first: the pair is held between the writes
            // where it lies outside 8.0 to 16.0, and an UPDATE there is refused. Band search finds
            // the band for N = 16, which still reaches 13.75 at the bottom of its window.
            CASE_N_FIRST: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));

                write_reg(ADDR_N, 16'd16);
                check_held("n_held", ADDR_N, 16'd16);
                check_refused("update_refused", UPDATE | LMS_EN, 12, 2592, 1);
                write_reg(ADDR_F, 16'd0);
                check_held("f_written", ADDR_F, 16'd0);
                search_and_lock("16", 16, 0);

                write_reg(ADDR_N, 16'(NEAR_N1));
                check_held("n_out_of_16", ADDR_N, 16'(NEAR_N1));
                write_reg(ADDR_F, 16'(NEAR_F1));
                check_held("f_out_of_16", ADDR_F, 16'(NEAR_F1));
                count_and_keep("13_75", NEAR_N1, NEAR_F1);
            end

            // Into and out of N = 16 with F written first
            CASE_F_FIRST: begin
                start_loop(12, 2592, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));

                write_reg(ADDR_F, 16'd0);
                check_held("f_written", ADDR_F, 16'd0);
                write_reg(ADDR_N, 16'd16);
                check_held("n_written", ADDR_N, 16'd16);
                search_and_lock("16", 16, 0);

                write_reg(ADDR_F, 16'(NEAR_F1));
                check_held("f_held", ADDR_F, 16'(NEAR_F1));
                check_refused("update_refused", UPDATE | LMS_EN, 16, 0, 2);
                check_refused("start_refused", START | LMS_EN, 16, 0, 2);
                write_reg(ADDR_N, 16'(NEAR_N1));
                check_held("n_out_of_16", ADDR_N, 16'(NEAR_N1));
                count_and_keep("13_75", NEAR_N1, NEAR_F1);
            end

            // 12.5 to 13.75: the band is kept at once within H of its stored count, counted at the
            // window's edge towards the target within the reach, and searched again beyond it. A
            // band kept after its count must reach the target inside its control window.
            CASE_NEAR_H: begin
                longint stored;
                longint target;
                longint distance;
                bit     expect_keep;
                bit     expect_check;
                bit     expect_pass;
                real    share;
                real    edge_hz;
                real    edge_count;

                start_loop(NEAR_N0, NEAR_F0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                wait_cycles(1000);
                earlier = band;

                // Judge the change as the logic must, in counts over 256 reference cycles times 8192,
                // and the count at the window's edge from the model's band at the hold level
                stored = longint'(u_logic.u_band_search.stored);
                target = longint'(NEAR_N1 * 8192 + NEAR_F1) * 256;
                distance = stored > target ? stored - target : target - stored;
                expect_keep = distance * 1024 <= longint'(u_logic.HALF_SPAN) * target;
                expect_check = !expect_keep && distance * 1024 <= longint'(u_logic.REACH_SPAN) * target;
                edge_hz = u_model.band_freq(band, (target > stored ? u_model.HOLD_HIGH_SHARE : u_model.HOLD_LOW_SHARE)
                                                  * u_model.VDD);
                edge_count = 256.0 * edge_hz / (real'(target) / (8192.0 * 256.0) * F_REF);
                expect_pass = target > stored ? edge_count > 257.0 : edge_count < 255.0;
                share = real'(distance) / real'(target);
                $display("note %s stored count %.4f GHz, change %.3f%% of the target against H %.3f%% and reach %.3f%%, count %.2f at the window's edge",
                         case_name, real'(stored) / (8192.0 * 256.0) * F_REF / 1.0e9, 100.0 * share,
                         100.0 * u_logic.HALF_SPAN / 1024.0, 100.0 * u_logic.REACH_SPAN / 1024.0, edge_count);
                check("clear_of_the_edge", !expect_check || edge_count > 258.0 || edge_count < 254.0, "");

                write_reg(ADDR_N, 16'(NEAR_N1));
                write_reg(ADDR_F, 16'(NEAR_F1));
                update_loop(NEAR_N1, NEAR_F1);
                wait_cycles(100);
                check("decision", searches == (expect_keep || expect_check ? 1 : 2)
                      && checks == (expect_check ? 1 : 0) && hold === (!expect_keep && !expect_check)
                      && hold_high === (expect_check && target > stored) && hold_low === (expect_check && target < stored),
                      $sformatf("%0d searches, %0d checks, HOLD %0d, HOLD_HIGH %0d, HOLD_LOW %0d", searches, checks,
                                hold, hold_high, hold_low));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                expect_keep = expect_keep || (expect_check && expect_pass);
                check("relock", taken >= 0 && searches == (expect_keep ? 1 : 2) && (band == earlier) == expect_keep,
                      $sformatf("%0d cycles, %0d searches, band %0d after %0d", taken, searches, band, earlier));
                if (expect_keep)
                    check("band_reaches", u_model.band_freq(band, u_model.V_LOW) < target_hz
                          && u_model.band_freq(band, u_model.V_HIGH) > target_hz,
                          $sformatf("band %0d from %.4f to %.4f GHz", band,
                                    u_model.band_freq(band, u_model.V_LOW) / 1.0e9,
                                    u_model.band_freq(band, u_model.V_HIGH) / 1.0e9));
                else
                    check_band_choice("band_new");
                check_range("range_new");
                wait_cycles(1000);
                check_settling("settled_before_lock");
                check_frequency("frequency");
            end

            // Die heated after band search: a change that the band reached before is counted at the
            // window's top, the moved band fails the count, and band search finds a faster band
            CASE_MOVED: begin
                start_loop(RETUNE_N0, RETUNE_F0, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock_first", taken >= 0, $sformatf("%0d cycles", taken));
                earlier = band;

                drift_on = 1'b1;
                wait (drift_scale <= DRIFT_END);
                wait_cycles(500);
                check("lock_kept_while_heating", lock === 1'b1 && searches == 1,
                      $sformatf("LOCK %0d, %0d searches, ring at %.4f", lock, searches, drift_scale));

                aim_from_stored(MOVED_SHARE, short_n, short_f);
                write_reg(ADDR_N, 16'(short_n));
                write_reg(ADDR_F, 16'(short_f));
                update_loop(short_n, short_f);
                wait_cycles(100);
                check("check_at_update", checks == 1 && searches == 1 && hold_high === 1'b1,
                      $sformatf("%0d checks, %0d searches, N %0d, F %0d", checks, searches, short_n, short_f));
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("relock_after_search", taken >= 0 && checks == 1 && searches == 2 && band > earlier,
                      $sformatf("%0d cycles, %0d checks, %0d searches, band %0d after %0d", taken, checks, searches,
                                band, earlier));
                check_band_choice("band_new");
                check_range("range_new");
                wait_cycles(AVERAGE_CYCLES);
                check_settling("settled_before_lock");
                check_frequency("frequency");
            end

            // FBCLK after FB and EARLY at most codes: the sample on REF's falling edge must pair
            // with its own edge's residue, and GAIN must move down to about 1950
            CASE_PAIRING: begin
                start_loop(PAIRING_N, PAIRING_F, LMS_EN);
                wait_lock(LOCK_WAIT_CYCLES, taken);
                check("lock", taken >= 0, $sformatf("%0d cycles", taken));
                check("range", range_bits == 2'(PAIRING_RANGE), $sformatf("RANGE %0d, band %0d", range_bits, band));
                wait_cycles(6000);
                read_reg(ADDR_GAIN, value);
                check("gain_trimmed", value >= 16'd1926 && value <= 16'd1976,
                      $sformatf("GAIN %0d against 1950", value));
                check("no_cal_fail", cal_fail === 1'b0, "");
                check("lock_kept", lock === 1'b1, "");
                check_frequency("frequency");
                check("fbclk_after_early", leads_after_early > 1000,
                      $sformatf("FBCLK - FB %.0f to %.0f ps, %0d edges with FBCLK after EARLY's change",
                                least_lead * 1.0e3, most_lead * 1.0e3, leads_after_early));
                check("sample_separation", least_separation >= SEPARATION_LIMIT && least_separation < 1.0e9,
                      $sformatf("%.0f ps", least_separation * 1.0e3));
            end

            default: check("case", 1'b0, "no such case");
        endcase
        finish();
    end

endmodule

`default_nettype wire
