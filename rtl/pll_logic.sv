// Logic of the PLL

`timescale 1ns / 1ps

module pll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        sign,
    input  logic        escape,
    input  logic        div_late,
    input  logic        vctrl_low,
    input  logic        vctrl_high,
    input  logic        duty_sign,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    output logic [15:0] bus_rdata,
    output logic [4:0]  ratio,
    output logic [1:0]  quad,
    output logic [2:0]  pi_code,
    output logic [5:0]  dtc_code,
    output logic        div_rst,
    output logic        chop,
    output logic [5:0]  band,
    output logic        bias_en,
    output logic        preset_en,
    output logic        fll_en,
    output logic        fll_bypass,
    output logic        loop_en,
    output logic        locked,
    output logic        cal_fail,
    output logic [6:0]  dcc_code,
    output logic        duty_chop,
    output logic [3:0]  state
);

    localparam logic [4:0] SEARCH_RATIO = 5'd10;
    localparam logic [4:0] RATIO_MIN = 5'd10;
    localparam logic [4:0] RATIO_MAX = 5'd20;
    localparam logic [3:0] STATE_RUN = 4'd6;
    localparam logic [3:0] STATE_HOLD = 4'd8;

    logic        reset_meta;
    logic        reset_n;

    logic        escape_sampled;
    logic        div_late_sampled;
    logic        vctrl_low_sampled;
    logic        vctrl_high_sampled;

    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        fcw_commit;
    logic        enable;
    logic        manual;
    logic        lms_en;
    logic        band_override;
    logic        gain_override;
    logic [5:0]  band_set;
    logic [5:0]  gain_set;
    logic [2:0]  lms_step;
    logic        loss_clear;
    logic        spread_en;
    logic [7:0]  spread_depth;
    logic [9:0]  spread_rate;
    logic        spread_active;
    logic [4:0]  spread_n_int;
    logic [15:0] spread_frac;

    logic        running;
    logic        divider_run;
    logic        search_start;
    logic        band_up;
    logic        band_down;
    logic        shorten;
    logic        lengthen;

    logic [5:0]  band_found;
    logic        search_busy;
    logic        search_window;
    logic        band_done;

    logic        lost;
    logic [7:0]  loss_count;

    logic [5:0]  gain_lms;
    logic [5:0]  gain;
    logic        gain_at_rail;
    logic        cal_done;

    logic [4:0]  ratio_channel;
    logic        search_ratio;
    logic        launch_early;
    logic        launch_late;
    logic        shift_fits_early;
    logic        shift_fits_late;
    logic        adjust_taken;
    logic [3:0]  div_shifts;
    logic        div_shift_early;
    logic        host_shifting;
    logic        launch_host;
    logic        div_shift_taken;

    logic        dcc_enable;
    logic        dcc_done;

    // Release the reset on a rising edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Sample the analog flags on the falling edge
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            escape_sampled     <= 1'b0;
            div_late_sampled   <= 1'b0;
            vctrl_low_sampled  <= 1'b0;
            vctrl_high_sampled <= 1'b0;
        end else begin
            escape_sampled     <= escape;
            div_late_sampled   <= div_late;
            vctrl_low_sampled  <= vctrl_low;
            vctrl_high_sampled <= vctrl_high;
        end
    end

    regs registers (
        .clk(ref_clk),
        .rst_n(reset_n),
        .bus_addr(bus_addr),
        .bus_wdata(bus_wdata),
        .bus_we(bus_we),
        .bus_rdata(bus_rdata),
        .locked(locked),
        .band_done(band_done),
        .cal_done(cal_done),
        .gain_at_rail(gain_at_rail),
        .state(state),
        .band_in_use(band),
        .gain_in_use(gain),
        .loss_count(loss_count),
        .spread_active(spread_active),
        .n_int(n_int),
        .frac(frac),
        .fcw_commit(fcw_commit),
        .enable(enable),
        .manual(manual),
        .lms_en(lms_en),
        .band_override(band_override),
        .gain_override(gain_override),
        .band_set(band_set),
        .gain_set(gain_set),
        .lms_step(lms_step),
        .cal_fail(cal_fail),
        .loss_clear(loss_clear),
        .spread_en(spread_en),
        .spread_depth(spread_depth),
        .spread_rate(spread_rate),
        .dcc_code(dcc_code),
        .dcc_done(dcc_done),
        .dcc_enable(dcc_enable),
        .div_shift_taken(div_shift_taken),
        .div_shifts(div_shifts),
        .div_shift_early(div_shift_early)
    );

    // Lower the word in use by the down-spread triangle
    // The band search and the sequencer keep the channel itself, so the
    // search aims at the peak of the spread.
    spread modulation (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(spread_en),
        .depth(spread_depth),
        .rate(spread_rate),
        .n_int(n_int),
        .frac(frac),
        .active(spread_active),
        .spread_n_int(spread_n_int),
        .spread_frac(spread_frac)
    );

    sequencer start_up (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(enable),
        .manual(manual),
        .band_override(band_override),
        .escape(escape_sampled),
        .div_late(div_late_sampled),
        .vctrl_low(vctrl_low_sampled),
        .vctrl_high(vctrl_high_sampled),
        .search_done(band_done),
        .lost(lost),
        .adjust_taken(adjust_taken),
        .frac_high(frac[15:6]),
        .long_counts(n_int >= 5'd19),
        .state(state),
        .bias_en(bias_en),
        .preset_en(preset_en),
        .fll_en(fll_en),
        .fll_bypass(fll_bypass),
        .loop_en(loop_en),
        .running(running),
        .divider_run(divider_run),
        .search_start(search_start),
        .band_up(band_up),
        .band_down(band_down),
        .shorten(shorten),
        .lengthen(lengthen)
    );

    band_search search (
        .clk(ref_clk),
        .rst_n(reset_n),
        .div_clk(div_clk),
        .start(search_start),
        .n_int(n_int),
        .frac(frac),
        .step_up(band_up),
        .step_down(band_down),
        .band(band_found),
        .busy(search_busy),
        .window(search_window),
        .done(band_done)
    );

    lock_detect lock (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(running),
        .escape(escape_sampled),
        .clear_count(loss_clear),
        .locked(locked),
        .lost(lost),
        .loss_count(loss_count)
    );

    dtc_lms calibration (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(lms_en && !gain_override && loop_en),
        .restart(fcw_commit),
        .frac(spread_frac),
        .sign(sign),
        .chop(chop),
        .step(lms_step),
        .gain(gain_lms),
        .at_rail(gain_at_rail),
        .cal_done(cal_done)
    );

    assign gain = gain_override ? gain_set : gain_lms;

    frac_acc accumulator (
        .clk(ref_clk),
        .rst_n(reset_n),
        .n_int(spread_n_int),
        .frac(spread_frac),
        .dtc_gain(gain),
        .ratio(ratio_channel),
        .quad(quad),
        .pi_code(pi_code),
        .dtc_code(dtc_code)
    );

    // Offer the host's divider shifts in HOLD and RUN, one a cycle
    assign host_shifting = div_shifts != 4'd0 && (state == STATE_HOLD || state == STATE_RUN) &&
                           !shorten && !lengthen;

    // Launch the ratio source, the divider shifts and the chop
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            search_ratio <= 1'b0;
            launch_early <= 1'b0;
            launch_late  <= 1'b0;
            launch_host  <= 1'b0;
            chop         <= 1'b0;
        end else begin
            search_ratio <= search_busy;
            launch_early <= shorten || (host_shifting && div_shift_early);
            launch_late  <= lengthen || (host_shifting && !div_shift_early);
            launch_host  <= host_shifting;
            chop         <= loop_en ? !chop : 1'b0;
        end
    end

    // Shift the divider by one ring period where the ratio stays in range
    assign shift_fits_early = launch_early && ratio_channel > RATIO_MIN;
    assign shift_fits_late  = launch_late && ratio_channel < RATIO_MAX;
    assign adjust_taken     = !search_ratio && (shift_fits_early || shift_fits_late);
    assign div_shift_taken  = launch_host && adjust_taken;

    always_comb begin
        if (search_ratio)
            ratio = SEARCH_RATIO;
        else if (shift_fits_early)
            ratio = ratio_channel - 5'd1;
        else if (shift_fits_late)
            ratio = ratio_channel + 5'd1;
        else
            ratio = ratio_channel;
    end

    // Release the divider on a rising edge, after its ratio has launched
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            div_rst <= 1'b1;
        else
            div_rst <= !(search_window || divider_run);
    end

    // Use the override band or the searched one
    assign band = band_override ? band_set : band_found;

    // Correct the output duty
    // The detector compares the averages on the rising edge and holds its
    // sign, which the loop reads on the falling edge.
    dcc_loop duty (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable(dcc_enable),
        .sign(duty_sign),
        .code(dcc_code),
        .chop(duty_chop),
        .done(dcc_done)
    );

endmodule
