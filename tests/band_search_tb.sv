// Band search against tables of band counts
`timescale 1ns / 1ps
`default_nettype none

module band_search_tb #(
    parameter int CASES = 1
);

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start_search = 1'b0;
    logic [11:0] count = '0;
    logic [11:0] counts [0:16 * CASES - 1];
    int          case_index = 0;
    int          cycle = 0;
    int          window_count;

    wire         band_load;
    wire  [3:0]  band_value;
    wire         done;
    wire         check_pass;
    wire         keep;

    band_search u_search (
        .REF(ref_clk), .RST_N(rst_n), .start_search(start_search), .start_check(1'b0),
        .band(4'd0), .nf_active(18'd98304), .nf_new(18'd98304), .count(count),
        .band_load(band_load), .band_value(band_value), .done(done), .check_pass(check_pass), .keep(keep)
    );

    always #2 ref_clk = ~ref_clk;

    // Spread the band's count evenly, so every 256 consecutive cycles hold exactly that many edges
    always @(negedge ref_clk) begin
        window_count = int'(counts[16 * case_index + band_value]);
        count <= count + 12'((((cycle % 256) + 1) * window_count) / 256 - ((cycle % 256) * window_count) / 256);
        cycle <= cycle + 1;
    end

    initial begin
        string path;
        if (!$value$plusargs("counts=%s", path)) $fatal(1, "no +counts file");
        $readmemh(path, counts);
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        for (case_index = 0; case_index < CASES; case_index++) begin
            @(negedge ref_clk);
            start_search = 1'b1;
            @(negedge ref_clk);
            start_search = 1'b0;
            do @(negedge ref_clk); while (!done);
            $display("case %0d band %0d", case_index, band_value);
        end
        $display("end");
        $finish;
    end

endmodule

`default_nettype wire
