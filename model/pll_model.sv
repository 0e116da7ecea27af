// Real-number loop model
`timescale 1s / 1fs
`default_nettype none
/* verilator lint_off ZERODLY */

// Fitted values replace the design values below when PLL_MODEL_FIT is defined
`ifdef PLL_MODEL_FIT
`include "pll_model_fit.svh"
`endif

`ifndef PLL_VDD
`define PLL_VDD 0.7
`endif
`ifndef PLL_ICP_UNIT
`define PLL_ICP_UNIT 2.5e-6
`endif
`ifndef PLL_MISMATCH
`define PLL_MISMATCH 0.0
`endif
`ifndef PLL_T_RESET
`define PLL_T_RESET 32e-12
`endif
`ifndef PLL_R1
`define PLL_R1 6.0e3
`endif
`ifndef PLL_C1
`define PLL_C1 30e-12
`endif
`ifndef PLL_C2
`define PLL_C2 1.5e-12
`endif
`ifndef PLL_DTC_LATENCY
`define PLL_DTC_LATENCY 0.9e-9
`endif
`ifndef PLL_DTC_GAIN
`define PLL_DTC_GAIN 1.0
`endif
`ifndef PLL_DTC_BOW
`define PLL_DTC_BOW 0.0
`endif
`ifndef PLL_DTC_RANGE
`define PLL_DTC_RANGE 1
`endif
`ifndef PLL_BBPD_OFFSET
`define PLL_BBPD_OFFSET 0.0
`endif
`ifndef PLL_LOCK_SAMPLE
`define PLL_LOCK_SAMPLE 90e-12
`endif
`ifndef PLL_DTC_RANGE_STEP
`define PLL_DTC_RANGE_STEP 190e-12
`endif

module pll_model #(
    parameter real VDD = `PLL_VDD,
    parameter real TREF = 4.0e-9,

    // pump: unit current, (up - down) / mean, detector reset pulse
    parameter real ICP_UNIT = `PLL_ICP_UNIT,
    parameter real MISMATCH = `PLL_MISMATCH,
    parameter real T_RESET = `PLL_T_RESET,
    parameter real HEADROOM = 0.1,

    // filter and preset
    parameter real R1 = `PLL_R1,
    parameter real C1 = `PLL_C1,
    parameter real C2 = `PLL_C2,
    parameter real HOLD_TAU = 15e-9,
    parameter real HOLD_LOW_SHARE = 0.3,
    parameter real HOLD_HIGH_SHARE = 0.7,
    parameter real VCTRL_INIT = `PLL_VDD / 2,

    // oscillator window; design band law used where no band is fitted
    parameter real V_LOW = 0.2,
    parameter real V_HIGH = `PLL_VDD - 0.2,
    parameter real F_TOP_LOW = 4.62e9,
    parameter real SPAN = 0.5,
    parameter real BANK_STEP = 0.23,
    parameter real F_FLOOR = 0.1e9,

    // converter: latency at RANGE = DTC_RANGE, span over 127/128 T, bow at code 64
    parameter real DTC_LATENCY = `PLL_DTC_LATENCY,
    parameter real DTC_GAIN = `PLL_DTC_GAIN,
    parameter real DTC_BOW = `PLL_DTC_BOW,
    parameter int  DTC_RANGE = `PLL_DTC_RANGE,
    parameter real DTC_RANGE_STEP = `PLL_DTC_RANGE_STEP,

    // arbiter and lock sampler
    parameter real BBPD_OFFSET = `PLL_BBPD_OFFSET,
    parameter real EARLY_DELAY = 50e-12,
    parameter real LOCK_SAMPLE = `PLL_LOCK_SAMPLE,

    // reference: first edge, or aligned to the first feedback edge, and a phase step
    parameter real REF_START = 2e-9,
    parameter bit  REF_ALIGN = 1'b0,
    parameter real REF_ALIGN_OFFSET = 0.0,
    parameter real REF_STEP = 0.0,
    parameter real REF_STEP_AT = 0.0,

    // reference cycles averaged for freq_window_hz
    parameter int  WINDOW = 8
) (
    output logic       ref_clk,
    output logic       fbclk,
    output logic       early,
    output logic       phase_ok,
    input  logic [3:0] band,
    input  logic [3:0] icp,
    input  logic       cp_en,
    input  logic       hold,
    input  logic       hold_high,
    input  logic       hold_low,
    input  logic [4:0] mod,
    input  logic [6:0] residue,
    input  logic [1:0] range_bits
);

    // Observation, read by the testbenches
    /* verilator lint_off UNUSEDSIGNAL */
    real vctrl;
    real freq_hz;
    real phase_error_s;
    real freq_avg_hz;
    real freq_window_hz;
    real osc_cycles;
    int  assert_failures;
    /* verilator lint_on UNUSEDSIGNAL */

    // Band curves f = c0 + c1 v + c2 v^2 between V_LOW and V_HIGH
    real band_c0 [0:15];
    real band_c1 [0:15];
    real band_c2 [0:15];
    real dtc_inl [0:127];

    // Scale on every band's frequency, which a testbench moves to stand for die temperature
    real band_scale = 1.0;

    // Filter state: v1 on C1, v2 on C2 (VCTRL), valid at t_state
    real v1, v2, t_state, i_net;

    // FB, the converter's output, is kept for probing
    /* verilator lint_off UNUSEDSIGNAL */
    logic fb;
    /* verilator lint_on UNUSEDSIGNAL */
    logic up, dn;
    real  t_up, t_dn, t_osc, period, t_first_fb;
    int   count, fbclk_edges;
    bit   ready, fb_seen;
    real  last_ref_cycles, last_ref_time;
    real  window_cycles [0:WINDOW];
    real  window_times [0:WINDOW];
    int   ref_edges;
    integer trace, pairs;

    function automatic real clip01(input real x);
        return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    endfunction

    // Frequency of one band, extended linearly past the window
    function automatic real band_freq(input logic [3:0] b, input real v);
        real vv, slope, f;
        vv = v < V_LOW ? V_LOW : (v > V_HIGH ? V_HIGH : v);
        f = band_c0[b] + band_c1[b] * vv + band_c2[b] * vv * vv;
        slope = band_c1[b] + 2.0 * band_c2[b] * vv;
        f = f + slope * (v - vv);
        f = f * band_scale;
        return f < F_FLOOR ? F_FLOOR : f;
    endfunction

    // Current into VCTRL, fading within HEADROOM of either rail
    function automatic real pump_current(input real v);
        real unit, current;
        unit = ICP_UNIT * (icp + 1);
        current = 0.0;
        if (cp_en === 1'b1) begin
            if (up) current += unit * (1.0 + MISMATCH / 2.0) * clip01((VDD - v) / HEADROOM);
            if (dn) current -= unit * (1.0 - MISMATCH / 2.0) * clip01(v / HEADROOM);
        end
        return current;
    endfunction

    // Exact update of R1 + C1 with C2 shunt under a constant current; returns v2, or v1 if c1_node
    function automatic real filter_step(input real dt, input real a1, input real a2, input bit c1_node);
        real total, charge, tau, target, diff, fade, level;
        if (hold === 1'b1 || hold_high === 1'b1 || hold_low === 1'b1) begin
            level = hold === 1'b1 ? VDD / 2.0 : (hold_high === 1'b1 ? HOLD_HIGH_SHARE : HOLD_LOW_SHARE) * VDD;
            fade = $exp(-dt / HOLD_TAU);
            return level + ((c1_node ? a1 : a2) - level) * fade;
        end
        total = C1 + C2;
        charge = C1 * a1 + C2 * a2 + i_net * dt;
        tau = R1 * C1 * C2 / total;
        target = i_net * R1 * C1 / total;
        diff = target + (a2 - a1 - target) * $exp(-dt / tau);
        return c1_node ? (charge - C2 * diff) / total : (charge + C1 * diff) / total;
    endfunction

    // Bring the filter to time t and take the new pump current
    task automatic advance(input real t);
        real a1;
        if (t > t_state) begin
            a1 = filter_step(t - t_state, v1, v2, 1'b1);
            v2 = filter_step(t - t_state, v1, v2, 1'b0);
            v1 = a1;
            t_state = t;
        end
        if ($isunknown(icp) || $isunknown(cp_en) || $isunknown({hold, hold_high, hold_low}))
            fail("ICP, CP_EN or a hold unknown");
        i_net = pump_current(v2);
        vctrl = v2;
        if (v2 < -1e-3 || v2 > VDD + 1e-3) fail($sformatf("VCTRL %.4f V outside the rails", v2));
    endtask

    function automatic real vctrl_at(input real t);
        return t > t_state ? filter_step(t - t_state, v1, v2, 1'b0) : v2;
    endfunction

    task automatic fail(input string text);
        assert_failures += 1;
        // A message rather than $error, which stops a Verilator run
        $display("Error: pll_model: %s at %.4f ns", text, $realtime * 1e9);
    endtask

    // Detector: UP at REF, DN at FB, both reset T_RESET after the later
    task automatic detector_reset();
        #(T_RESET);
        advance($realtime);
        up = 1'b0;
        dn = 1'b0;
        advance($realtime);
    endtask

    task automatic pair_done();
        real lead;
        phase_error_s = t_dn - t_up;
        if (pairs != 0) $fwrite(pairs, "%.12e %.12e %.9e\n", t_up, t_dn, phase_error_s);
        lead = t_up - t_dn;
        fork decide_early(lead > BBPD_OFFSET); join_none
        fork detector_reset(); join_none
    endtask

    task automatic decide_early(input bit value);
        #(EARLY_DELAY);
        early = value;
    endtask

    // Lock sampler: UP after REF, DN after FB, both low for PHASE_OK
    bit up_sample, dn_sample;
    task automatic sample_up();
        #(LOCK_SAMPLE);
        up_sample = up;
        phase_ok = !up_sample && !dn_sample;
    endtask
    task automatic sample_dn();
        #(LOCK_SAMPLE);
        dn_sample = dn;
        phase_ok = !up_sample && !dn_sample;
    endtask

    task automatic reference_edge();
        real cycles;
        advance($realtime);
        if (!up) begin
            up = 1'b1;
            t_up = $realtime;
            advance($realtime);
            if (dn) pair_done();
        end
        fork sample_up(); join_none

        // Average frequency over the last reference cycle
        cycles = osc_cycles + ($realtime - t_osc) / period;
        if (last_ref_time > 0.0) freq_avg_hz = (cycles - last_ref_cycles) / ($realtime - last_ref_time);
        last_ref_cycles = cycles;
        last_ref_time = $realtime;

        // Average over the last WINDOW cycles, which hides the ripple of single cycles
        for (int k = 0; k < WINDOW; k++) begin
            window_cycles[k] = window_cycles[k + 1];
            window_times[k] = window_times[k + 1];
        end
        window_cycles[WINDOW] = cycles;
        window_times[WINDOW] = $realtime;
        ref_edges += 1;
        if (ref_edges > WINDOW)
            freq_window_hz = (cycles - window_cycles[0]) / ($realtime - window_times[0]);
        if (trace != 0)
            $fwrite(trace, "%.12e %.6e %.6e %.9e %.12e %0d\n", $realtime, v2, phase_error_s, freq_avg_hz, cycles, band);
    endtask

    task automatic feedback_edge();
        fb = 1'b1;
        if (!fb_seen) begin
            fb_seen = 1'b1;
            t_first_fb = $realtime;
        end
        advance($realtime);
        if (!dn) begin
            dn = 1'b1;
            t_dn = $realtime;
            advance($realtime);
            if (up) pair_done();
        end
        fork sample_dn(); join_none
        #(0.5e-9);
        fb = 1'b0;
    endtask

    // Converter delay of one code at the present oscillator period
    function automatic real converter_delay(input int code, input real osc_period);
        real x;
        int setting;
        x = code / 127.0;
        setting = {30'd0, range_bits};
        return DTC_LATENCY + (setting - DTC_RANGE) * DTC_RANGE_STEP
               + osc_period * (DTC_GAIN * code / 128.0 + dtc_inl[code] / 128.0)
               + DTC_BOW * 4.0 * x * (1.0 - x);
    endfunction

    task automatic feedback_later(input real delay);
        #(delay);
        feedback_edge();
    endtask

    task automatic fbclk_pulse(input real width);
        fbclk = 1'b1;
        fbclk_edges += 1;
        #(width);
        fbclk = 1'b0;
    endtask

    // Oscillator and divider, one event per oscillator period
    bit fbclk_due;
    initial begin : oscillator
        real f, plusarg;
        string trace_name;
        int b;
        for (b = 0; b < 16; b++) begin
            // f = F_TOP_LOW (1 + SPAN (v - V_LOW) / (V_HIGH - V_LOW)) / (1 + (15 - b) BANK_STEP)
            band_c1[b] = F_TOP_LOW * SPAN / (V_HIGH - V_LOW) / (1.0 + (15 - b) * BANK_STEP);
            band_c0[b] = F_TOP_LOW / (1.0 + (15 - b) * BANK_STEP) - band_c1[b] * V_LOW;
            band_c2[b] = 0.0;
        end
        for (b = 0; b < 128; b++) dtc_inl[b] = 0.0;
`ifdef PLL_BAND_CURVES
        `PLL_BAND_CURVES
`endif
`ifdef PLL_DTC_INL
        `PLL_DTC_INL
`endif
        trace = 0;
        if ($value$plusargs("pll_trace=%s", trace_name)) trace = $fopen(trace_name, "w");
        pairs = 0;
        if ($value$plusargs("pll_pairs=%s", trace_name)) pairs = $fopen(trace_name, "w");
        v1 = VCTRL_INIT;
        v2 = VCTRL_INIT;
        if ($value$plusargs("pll_vctrl=%f", plusarg)) begin
            v1 = plusarg;
            v2 = plusarg;
        end
        t_state = 0.0;
        up = 1'b0;
        dn = 1'b0;
        fb = 1'b0;
        fbclk = 1'b0;
        early = 1'b0;
        phase_ok = 1'b0;
        up_sample = 1'b0;
        dn_sample = 1'b0;
        count = 0;
        fbclk_edges = 0;
        osc_cycles = 0.0;
        t_osc = 0.0;
        phase_error_s = 0.0;
        freq_avg_hz = 0.0;
        freq_window_hz = 0.0;
        ref_edges = 0;
        last_ref_time = 0.0;
        assert_failures = 0;
        fbclk_due = 1'b0;

        // Start once the inputs have been driven
        #(1e-12);
        t_state = $realtime;
        ready = 1'b1;
        advance($realtime);
        forever begin
            if ($isunknown(band)) fail("BAND unknown");
            f = band_freq(band, v2);
            f = band_freq(band, vctrl_at($realtime + 0.5 / f));
            freq_hz = f;
            period = 1.0 / f;
            #(period);
            advance($realtime);
            osc_cycles += 1.0;
            t_osc = $realtime;

            // P1, FBCLK, one period after the divider edge, high for two periods
            if (fbclk_due) begin
                fbclk_due = 1'b0;
                fork fbclk_pulse(2.0 * period); join_none
            end

            count += 1;
            if ($isunknown(mod) || mod < 5'd8) begin
                fail($sformatf("MOD %0d outside 8 to 31", mod));
            end else if (count >= int'(mod)) begin
                count = 0;
                fbclk_due = 1'b1;
                if ($isunknown(residue)) fail("RESIDUE unknown");
                if ($isunknown(range_bits)) fail("RANGE unknown");
                fork feedback_later(converter_delay(int'(residue), period)); join_none
            end
        end
    end

    // Reference, made here, with an optional phase step
    initial begin : reference
        real start, edge_time;
        int k;
        ref_clk = 1'b0;
        wait (ready);
        if (REF_ALIGN) begin
            wait (fb_seen);
            start = t_first_fb + REF_ALIGN_OFFSET;
        end else begin
            start = REF_START;
        end
        for (k = 0; ; k++) begin
            edge_time = start + k * TREF;
            if (REF_STEP_AT > 0.0 && edge_time >= REF_STEP_AT) edge_time += REF_STEP;
            if (edge_time > $realtime) #(edge_time - $realtime);
            ref_clk = 1'b1;
            reference_edge();
            #(TREF / 2.0);
            ref_clk = 1'b0;
        end
    end

    // Preset, pump enable and current changes move the filter's source
    always @(hold or hold_high or hold_low or cp_en or icp) if (ready) advance($realtime);


endmodule

`default_nettype wire
