// Reset testbench for the control logic
`timescale 1ps/1ps
`default_nettype none

module tb_reset;

    localparam int REF_HALF = 2000;
    localparam int FB_HALF = 1500;
    localparam int OUTPUT_BITS = 44;

    logic        ref_clk = 1'b0;
    logic        fbclk = 1'b0;
    logic        fb_running = 1'b0;
    logic        rst_n = 1'bx;
    logic        cfg_we = 1'b0;
    logic [2:0]  cfg_addr = 3'd0;
    logic [15:0] cfg_wdata = 16'd0;
    logic        early = 1'b0;
    logic        phase_ok = 1'b0;

    wire  [15:0] cfg_rdata;
    wire         lock;
    wire         cal_fail;
    wire  [3:0]  band;
    wire  [3:0]  icp;
    wire         cp_en;
    wire         hold, hold_high, hold_low;
    wire  [4:0]  mod;
    wire  [6:0]  residue;
    wire  [1:0]  range_bits;

    kerfrac_logic u_logic (
        .REF(ref_clk), .RST_N(rst_n),
        .CFG_WE(cfg_we), .CFG_ADDR(cfg_addr), .CFG_WDATA(cfg_wdata), .CFG_RDATA(cfg_rdata),
        .LOCK(lock), .CAL_FAIL(cal_fail),
        .BAND(band), .ICP(icp), .CP_EN(cp_en), .HOLD(hold), .HOLD_HIGH(hold_high), .HOLD_LOW(hold_low), .MOD(mod), .RESIDUE(residue),
        .RANGE(range_bits), .FBCLK(fbclk), .EARLY(early), .PHASE_OK(phase_ok)
    );

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(FB_HALF) if (fb_running) fbclk = ~fbclk;

    // Print a mask of the output bits that are not 0 or 1
    task automatic check(input string label);
        logic [OUTPUT_BITS-1:0] outputs;
        logic [OUTPUT_BITS-1:0] unknown;
        outputs = {cfg_rdata, lock, cal_fail, band, icp, cp_en, hold, hold_high, hold_low, mod, residue, range_bits};
        for (int i = 0; i < OUTPUT_BITS; i++) unknown[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        $display("check %s %b", label, unknown);
    endtask

    // Read every address
    task automatic check_reads(input string label);
        for (int address = 0; address < 8; address++) begin
            cfg_addr = 3'(address);
            #1;
            check($sformatf("%s_addr%0d", label, address));
        end
        cfg_addr = 3'd0;
    endtask

    initial begin
        // Assert reset from an unknown level with both clocks stopped
        #50;
        rst_n = 1'b0;
        #50;
        check("reset_no_clock");

        // Hold reset over REF edges, the feedback clock still stopped
        repeat (4) @(posedge ref_clk);
        #100;
        check_reads("reset_ref");

        // Run the feedback clock within reset
        fb_running = 1'b1;
        repeat (4) @(posedge ref_clk);
        #100;
        check_reads("reset_both");

        // Release between REF edges and let the synchronisers settle
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #100;
        check_reads("released");

        // Assert again while both clocks run
        #777;
        rst_n = 1'b0;
        #1;
        check("reassert");

        // Release with the feedback clock stopped
        fb_running = 1'b0;
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #100;
        check_reads("released_no_fbclk");
        $display("done");
        $finish;
    end

endmodule

`default_nettype wire
