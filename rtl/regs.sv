// Configuration registers
`default_nettype none

module regs #(
    parameter logic [4:0]  N_RESET    = 5'd12,
    parameter logic [12:0] F_RESET    = 13'd0,
    parameter logic [3:0]  BAND_RESET = 4'd8,
    parameter logic [3:0]  ICP_RESET  = 4'd0,
    parameter logic [11:0] GAIN_RESET = 12'd2048,
    parameter logic [11:0] GAIN_MIN   = 12'd1792,
    parameter logic [11:0] GAIN_MAX   = 12'd2304
) (
    input  wire         REF,
    input  wire         RST_N,

    input  wire         CFG_WE,
    input  wire  [2:0]  CFG_ADDR,
    input  wire  [15:0] CFG_WDATA,
    output logic [15:0] CFG_RDATA,

    input  wire         band_load,
    input  wire  [3:0]  band_value,
    input  wire  [11:0] gain_live,
    input  wire         lock,
    input  wire         cal_fail,
    input  wire         busy,
    input  wire         band_done,

    // N.F taken by the last START or UPDATE
    output logic [4:0]  n,
    output logic [12:0] f,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic        icp_auto,
    output logic [11:0] gain,
    output logic        start,
    output logic        preset,
    output logic        lms_en,
    output logic        update,
    output logic        gain_write
);

    localparam logic [2:0] ADDR_N      = 3'd0;
    localparam logic [2:0] ADDR_F      = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_ICP    = 3'd3;
    localparam logic [2:0] ADDR_GAIN   = 3'd4;
    localparam logic [2:0] ADDR_CTRL   = 3'd5;
    localparam logic [2:0] ADDR_STATUS = 3'd6;

    localparam int CTRL_START   = 0;
    localparam int CTRL_PRESET  = 1;
    localparam int CTRL_LMS_EN  = 2;
    localparam int CTRL_UPDATE  = 3;
    localparam int CTRL_ICP_AUTO = 4;

    logic        cfg_err;
    logic [4:0]  n_written;
    logic [12:0] f_written;
    logic        pair_ok;
    logic        ctrl_ok;
    logic        gain_ok;
    logic        word_ok;

    // N and F are held as written, and the pair is checked only when START or UPDATE takes it,
    // so the two may be written in either order
    assign pair_ok = n_written >= 5'd8 && (n_written < 5'd16 || (n_written == 5'd16 && f_written == '0));
    assign ctrl_ok = pair_ok || !(CFG_WDATA[CTRL_START] || CFG_WDATA[CTRL_UPDATE]);
    assign gain_ok = CFG_WDATA >= 16'(GAIN_MIN) && CFG_WDATA <= 16'(GAIN_MAX);

    always_comb begin
        case (CFG_ADDR)
            ADDR_N:    word_ok = CFG_WDATA < 16'd32;
            ADDR_F:    word_ok = CFG_WDATA < 16'd8192;
            ADDR_BAND: word_ok = CFG_WDATA < 16'd16;
            ADDR_ICP:  word_ok = CFG_WDATA < 16'd16;
            ADDR_GAIN: word_ok = gain_ok;
            ADDR_CTRL: word_ok = ctrl_ok;
            default:   word_ok = 1'b1;
        endcase
    end

    // Write port
    always_ff @(posedge REF or negedge RST_N) begin
        if (!RST_N) begin
            n_written  <= N_RESET;
            f_written  <= F_RESET;
            n          <= N_RESET;
            f          <= F_RESET;
            band       <= BAND_RESET;
            icp        <= ICP_RESET;
            icp_auto   <= 1'b1;
            gain       <= GAIN_RESET;
            start      <= 1'b0;
            preset     <= 1'b0;
            lms_en     <= 1'b0;
            update     <= 1'b0;
            gain_write <= 1'b0;
            cfg_err    <= 1'b0;
        end else begin
            start      <= 1'b0;
            update     <= 1'b0;
            gain_write <= 1'b0;

            // A refused write sets CFG_ERR and an accepted one clears it
            if (CFG_WE && !word_ok) begin
                cfg_err <= 1'b1;
            end else if (CFG_WE && CFG_ADDR < ADDR_STATUS) begin
                cfg_err <= 1'b0;
                case (CFG_ADDR)
                    ADDR_N:    n_written <= CFG_WDATA[4:0];
                    ADDR_F:    f_written <= CFG_WDATA[12:0];
                    ADDR_BAND: band <= CFG_WDATA[3:0];
                    ADDR_ICP:  icp  <= CFG_WDATA[3:0];
                    ADDR_GAIN: begin
                        gain       <= CFG_WDATA[11:0];
                        gain_write <= 1'b1;
                    end
                    ADDR_CTRL: begin
                        start  <= CFG_WDATA[CTRL_START];
                        preset <= CFG_WDATA[CTRL_PRESET];
                        lms_en <= CFG_WDATA[CTRL_LMS_EN];
                        update <= CFG_WDATA[CTRL_UPDATE];
                        icp_auto <= CFG_WDATA[CTRL_ICP_AUTO];

                        // Pass the checked pair on with START or UPDATE
                        if (CFG_WDATA[CTRL_START] || CFG_WDATA[CTRL_UPDATE]) begin
                            n <= n_written;
                            f <= f_written;
                        end
                    end
                    default: ;
                endcase
            end

            // Band search writes BAND after the port, so it wins
            if (band_load) band <= band_value;
        end
    end

    // Read port
    always_comb begin
        case (CFG_ADDR)
            ADDR_N:      CFG_RDATA = {11'd0, n_written};
            ADDR_F:      CFG_RDATA = {3'd0, f_written};
            ADDR_BAND:   CFG_RDATA = {12'd0, band};
            ADDR_ICP:    CFG_RDATA = {12'd0, icp};
            ADDR_GAIN:   CFG_RDATA = {4'd0, gain_live};
            ADDR_CTRL:   CFG_RDATA = {11'd0, icp_auto, 1'b0, lms_en, preset, 1'b0};
            ADDR_STATUS: CFG_RDATA = {11'd0, cfg_err, band_done, busy, cal_fail, lock};
            default:     CFG_RDATA = 16'd0;
        endcase
    end

endmodule

`default_nettype wire
