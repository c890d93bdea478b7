// Host registers

`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    output logic [15:0] bus_rdata,
    input  logic        locked,
    input  logic        band_done,
    input  logic        cal_done,
    input  logic        gain_at_rail,
    input  logic [3:0]  state,
    input  logic [5:0]  band_in_use,
    input  logic [5:0]  gain_in_use,
    input  logic [7:0]  loss_count,
    input  logic        spread_active,
    input  logic [6:0]  dcc_code,
    input  logic        dcc_done,
    input  logic        div_shift_taken,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        fcw_commit,
    output logic        enable,
    output logic        manual,
    output logic        lms_en,
    output logic        band_override,
    output logic        gain_override,
    output logic [5:0]  band_set,
    output logic [5:0]  gain_set,
    output logic [2:0]  lms_step,
    output logic        cal_fail,
    output logic        loss_clear,
    output logic        spread_en,
    output logic [7:0]  spread_depth,
    output logic [9:0]  spread_rate,
    output logic        dcc_enable,
    output logic [3:0]  div_shifts,
    output logic        div_shift_early
);

    localparam logic [3:0] FCW_FRAC   = 4'h0;
    localparam logic [3:0] FCW_INT    = 4'h1;
    localparam logic [3:0] CTRL       = 4'h2;
    localparam logic [3:0] BAND       = 4'h3;
    localparam logic [3:0] DTC_GAIN   = 4'h4;
    localparam logic [3:0] LMS_STEP   = 4'h5;
    localparam logic [3:0] STATUS     = 4'h6;
    localparam logic [3:0] LOSS_COUNT = 4'h7;
    localparam logic [3:0] DCC        = 4'h8;
    localparam logic [3:0] DIV_SHIFT  = 4'h9;
    localparam logic [3:0] SPREAD_CTRL  = 4'hc;
    localparam logic [3:0] SPREAD_DEPTH = 4'hd;
    localparam logic [3:0] SPREAD_RATE  = 4'he;

    localparam logic [4:0]  N_RESET = 5'd19;
    localparam logic [15:0] F_RESET = 16'h3000;
    localparam logic [5:0]  GAIN_RESET = 6'd14;

    // A quarter of a G code a pair. At one code a pair the interpolator's
    // uneven steps walk G several codes about its balance.
    localparam logic [2:0]  LMS_STEP_RESET = 3'd2;

    // Spread of 82 * 2^-14 (0.50 %) at 132 * 250 MHz / 2^20 (31.5 kHz)
    localparam logic [7:0]  DEPTH_RESET = 8'd82;
    localparam logic [9:0]  RATE_RESET = 10'd132;

    logic [15:0] frac_staged;
    logic [4:0]  n_written;
    logic        fcw_valid;
    logic        fcw_error;

    // Accept N from 10 to 19 with any F, and 20 with F = 0
    assign n_written = bus_wdata[4:0];
    assign fcw_valid = (n_written >= 5'd10 && n_written <= 5'd19) ||
                       (n_written == 5'd20 && frac_staged == 16'd0);

    assign fcw_commit = bus_we && bus_addr == FCW_INT && fcw_valid;
    assign loss_clear = bus_we && bus_addr == LOSS_COUNT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_staged   <= F_RESET;
            frac          <= F_RESET;
            n_int         <= N_RESET;
            enable        <= 1'b0;
            manual        <= 1'b0;
            lms_en        <= 1'b0;
            band_override <= 1'b0;
            gain_override <= 1'b0;
            band_set      <= 6'd0;
            gain_set      <= GAIN_RESET;
            lms_step      <= LMS_STEP_RESET;
            cal_fail      <= 1'b0;
            fcw_error     <= 1'b0;
            spread_en     <= 1'b0;
            spread_depth  <= DEPTH_RESET;
            spread_rate   <= RATE_RESET;
            dcc_enable    <= 1'b0;
            div_shifts      <= 4'd0;
            div_shift_early <= 1'b0;
        end else begin
            // Write the addressed register
            if (bus_we) begin
                case (bus_addr)
                    FCW_FRAC: frac_staged <= bus_wdata;
                    FCW_INT: begin
                        if (fcw_valid) begin
                            n_int <= n_written;
                            frac  <= frac_staged;
                        end
                    end
                    CTRL: begin
                        enable        <= bus_wdata[0];
                        lms_en        <= bus_wdata[1];
                        band_override <= bus_wdata[2];
                        gain_override <= bus_wdata[3];
                        manual        <= bus_wdata[4];
                    end
                    BAND:     band_set <= bus_wdata[5:0];
                    DTC_GAIN: gain_set <= bus_wdata[5:0];
                    LMS_STEP: lms_step <= bus_wdata[2:0];
                    SPREAD_CTRL:  spread_en    <= bus_wdata[0];
                    SPREAD_DEPTH: spread_depth <= bus_wdata[7:0];
                    SPREAD_RATE:  spread_rate  <= bus_wdata[9:0];
                    DCC:      dcc_enable <= bus_wdata[8];
                    default: ;
                endcase
            end

            // Count down the divider shifts as the launch path takes them
            if (bus_we && bus_addr == DIV_SHIFT) begin
                div_shifts      <= bus_wdata[3:0];
                div_shift_early <= bus_wdata[4];
            end else if (div_shift_taken && div_shifts != 4'd0) begin
                div_shifts <= div_shifts - 4'd1;
            end

            // Set the sticky flags, which a write of 1 to STATUS clears
            // A flag raised in the cycle of the clearing write stays set.
            if (gain_at_rail)
                cal_fail <= 1'b1;
            else if (bus_we && bus_addr == STATUS && bus_wdata[3])
                cal_fail <= 1'b0;

            if (bus_we && bus_addr == FCW_INT && !fcw_valid)
                fcw_error <= 1'b1;
            else if (bus_we && bus_addr == STATUS && bus_wdata[4])
                fcw_error <= 1'b0;
        end
    end

    // Read the addressed register
    always_comb begin
        case (bus_addr)
            FCW_FRAC:   bus_rdata = frac_staged;
            FCW_INT:    bus_rdata = {11'd0, n_int};
            CTRL:       bus_rdata = {11'd0, manual, gain_override, band_override, lms_en, enable};
            BAND:       bus_rdata = {10'd0, band_in_use};
            DTC_GAIN:   bus_rdata = {10'd0, gain_in_use};
            LMS_STEP:   bus_rdata = {13'd0, lms_step};
            STATUS:     bus_rdata = {4'd0, state, 3'd0, fcw_error, cal_fail, cal_done, band_done, locked};
            LOSS_COUNT: bus_rdata = {8'd0, loss_count};
            SPREAD_CTRL:  bus_rdata = {14'd0, spread_active, spread_en};
            SPREAD_DEPTH: bus_rdata = {8'd0, spread_depth};
            SPREAD_RATE:  bus_rdata = {6'd0, spread_rate};
            DCC:        bus_rdata = {6'd0, dcc_done, dcc_enable, 1'b0, dcc_code};
            DIV_SHIFT:  bus_rdata = {11'd0, div_shift_early, div_shifts};
            default:    bus_rdata = 16'd0;
        endcase
    end

endmodule
