// Accumulator testbench
`timescale 1ps/1ps
`default_nettype none

module tb_dsm;

    localparam int PERIOD = 250;
    localparam int RUN_CYCLES = 2048;
    localparam int HOLD_CYCLES = 16;
    localparam logic [4:0] N_VALUE = 5'd12;
    localparam logic [12:0] F_VALUE = 13'd3277;

    logic        fbclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [11:0] gain = 12'd2048;
    wire  [4:0]  mod;
    wire  [12:0] acc;
    wire  [12:0] acc_next;
    wire  [6:0]  residue;

    dsm u_dsm (
        .FBCLK(fbclk), .RST_N(rst_n), .EN(en), .N(N_VALUE), .F(F_VALUE),
        .MOD(mod), .ACC(acc), .ACC_NEXT(acc_next)
    );

    scaler u_scaler (
        .FBCLK(fbclk), .RST_N(rst_n), .ACC_NEXT(acc_next), .GAIN(gain), .RESIDUE(residue)
    );

    always #(PERIOD / 2) fbclk = ~fbclk;

    // Gain for each stretch of the run. The residues of F = 3277 stay below 7282
    // in 2048 cycles, so the LMS range alone (up to 2304) never saturates the code,
    // and the third stretch uses the full-scale word to reach the limit.
    function automatic logic [11:0] gain_at(input int cycle);
        if (cycle < 1024)      return 12'd2048;
        else if (cycle < 1280) return 12'd2304;
        else if (cycle < 1536) return 12'd4095;
        else if (cycle < 2048) return 12'd1792;
        else                   return 12'd2048;
    endfunction

    initial begin
        // Hold reset over a few edges
        repeat (4) @(posedge fbclk);
        #1 $display("reset acc %0d mod %0d residue %0d", acc, mod, residue);

        // Release reset between edges
        @(negedge fbclk);
        rst_n = 1'b1;
        en = 1'b1;
        gain = gain_at(0);
        #1 $display("start acc %0d mod %0d residue %0d", acc, mod, residue);

        // Print every edge, then hold with EN low
        for (int cycle = 0; cycle < RUN_CYCLES + HOLD_CYCLES; cycle++) begin
            @(posedge fbclk);
            #1 $display("cycle %0d en %0d gain %0d acc %0d mod %0d residue %0d",
                        cycle, en, gain, acc, mod, residue);
            @(negedge fbclk);
            en = (cycle + 1 < RUN_CYCLES);
            gain = gain_at(cycle + 1);
        end

        $display("done");
        $finish;
    end

endmodule

`default_nettype wire
