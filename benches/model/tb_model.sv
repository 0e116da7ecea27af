// Model bench: fixed band, accumulator and scaler around the loop model
`timescale 1s / 1fs
`default_nettype none
/* verilator lint_off ZERODLY */
/* verilator lint_off UNUSEDSIGNAL */

module tb_model;

    logic       ref_clk, fbclk, early, phase_ok;
    logic [3:0] band, icp;
    logic [4:0] mod;
    logic [6:0] residue;
    logic [1:0] range_bits;
    logic [4:0] n;
    logic [12:0] f;
    logic [11:0] gain;
    logic [11:0] gain_word;
    logic       rst_n;
    logic       lms_run;
    integer     gain_log;
    logic [12:0] acc, acc_next;
    real        stop, step_at;
    int         value, n1, f1, range1, icp1;
    string      log_name;

`ifndef TB_REF_STEP
`define TB_REF_STEP 0.0
`endif
`ifndef TB_REF_STEP_AT
`define TB_REF_STEP_AT 0.0
`endif

    pll_model #(.REF_ALIGN(1'b1), .REF_STEP(`TB_REF_STEP), .REF_STEP_AT(`TB_REF_STEP_AT)) dut (
        .ref_clk(ref_clk), .fbclk(fbclk), .early(early), .phase_ok(phase_ok),
        .band(band), .icp(icp), .cp_en(1'b1), .hold(1'b0), .hold_high(1'b0), .hold_low(1'b0),
        .mod(mod), .residue(residue), .range_bits(range_bits)
    );

    dsm #(.MOD_RESET(5'(`TB_N))) u_dsm (
        .FBCLK(fbclk), .RST_N(rst_n), .EN(1'b1), .N(n), .F(f),
        .MOD(mod), .ACC(acc), .ACC_NEXT(acc_next)
    );

    scaler u_scaler (
        .FBCLK(fbclk), .RST_N(rst_n), .ACC_NEXT(acc_next), .GAIN(gain), .RESIDUE(residue)
    );

`ifdef TB_LMS
    // Trim GAIN by the logic's own LMS, from its reset value, paired as in the logic
    /* verilator lint_off PINCONNECTEMPTY */
    lms u_lms (
        .FBCLK(fbclk), .RST_N(rst_n), .REF(ref_clk), .REF_RST_N(rst_n), .run(lms_run), .early(early), .residue_msb(acc[12]),
        .gain_load(1'b0), .gain_preset(12'd2048), .gain(gain), .cal_fail()
    );
    /* verilator lint_on PINCONNECTEMPTY */
`else
    assign gain = gain_word;
`endif

    // Start the LMS at a set time, as the sequencer does once the loop has locked
    initial begin : lms_start
        real lms_at;
        if ($value$plusargs("lms_at=%f", lms_at)) begin
            #(lms_at);
            lms_run = 1'b1;
        end
    end

    // Log GAIN at every FBCLK when asked
    always @(posedge fbclk) if (gain_log != 0) $fwrite(gain_log, "%.12e %0d\n", $realtime, gain);

    initial begin
        // Take the operating point from the plusargs
        n = 5'(`TB_N);
        f = 13'(`TB_F);
        band = 4'd8;
        icp = 4'd3;
        range_bits = 2'd1;
        gain_word = 12'd2048;
        lms_run = 1'b0;
        gain_log = 0;
        stop = 2e-6;
        step_at = 0.0;
        n1 = `TB_N;
        f1 = `TB_F;
        range1 = -1;
        icp1 = -1;
        if ($value$plusargs("band=%d", value)) band = 4'(value);
        if ($value$plusargs("icp=%d", value)) icp = 4'(value);
        if ($value$plusargs("range=%d", value)) range_bits = 2'(value);
        if ($value$plusargs("gain=%d", value)) gain_word = 12'(value);
        if ($value$plusargs("gain_log=%s", log_name)) gain_log = $fopen(log_name, "w");
        if ($value$plusargs("n1=%d", value)) n1 = value;
        if ($value$plusargs("f1=%d", value)) f1 = value;
        if ($value$plusargs("range1=%d", value)) range1 = value;
        if ($value$plusargs("icp1=%d", value)) icp1 = value;
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("step_at=%f", step_at));

        // Reset the accumulator with an edge, then release it before the first FBCLK
        rst_n = 1'b1;
        #(10e-12);
        rst_n = 1'b0;
        #(0.1e-9);
        rst_n = 1'b1;

        // Change N.F, then run to the stop time
        if (step_at > 0.0) begin
            #(step_at - $realtime);
            n = 5'(n1);
            f = 13'(f1);
            if (range1 >= 0) range_bits = 2'(range1);
            if (icp1 >= 0) icp = 4'(icp1);
        end
        #(stop - $realtime);
        $display("model run: %0d FBCLK edges, %0d assertion failures, VCTRL %.4f V, %.6e Hz",
                 dut.fbclk_edges, dut.assert_failures, dut.vctrl, dut.freq_hz);
        $finish;
    end

endmodule

`default_nettype wire
