// Pump current table
`default_nettype none

module icp_table (
    input  logic [3:0] band,
    input  logic [4:0] n,
    output logic [3:0] icp
);

    // One row a band, four bits for each N from 16 (left) down to 8 (right).
    // Each entry puts the loop's crossover nearest 3.5 MHz over the oscillator's gain
    // at every corner that uses the cell.
    logic [35:0] row;

    always_comb begin
        unique case (band)
            4'd0:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3};
            4'd1:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3};
            4'd2:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3};
            4'd3:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3};
            4'd4:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4};
            4'd5:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4};
            4'd6:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd5};
            4'd7:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd5};
            4'd8:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd4};
            4'd9:  row = {4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd3, 4'd4};
            4'd10: row = {4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd3, 4'd4, 4'd5};
            4'd11: row = {4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd4, 4'd4, 4'd5, 4'd4};
            4'd12: row = {4'd4, 4'd4, 4'd4, 4'd4, 4'd4, 4'd4, 4'd5, 4'd4, 4'd5};
            4'd13: row = {4'd3, 4'd4, 4'd4, 4'd4, 4'd5, 4'd5, 4'd5, 4'd6, 4'd6};
            4'd14: row = {4'd4, 4'd4, 4'd5, 4'd5, 4'd5, 4'd6, 4'd6, 4'd6, 4'd6};
            4'd15: row = {4'd5, 4'd5, 4'd5, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6};
            default: row = '0;
        endcase
    end

    // N outside 8 to 16 takes the nearest column
    logic [3:0] column;

    always_comb begin
        if (n < 5'd8)
            column = 4'd0;
        else if (n > 5'd16)
            column = 4'd8;
        else
            column = 4'(n - 5'd8);
        icp = row[4*column +: 4];
    end

endmodule

`default_nettype wire
