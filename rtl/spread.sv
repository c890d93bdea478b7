// Down-spread modulation of the channel word

`timescale 1ns / 1ps

module spread (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  depth,
    input  logic [9:0]  rate,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic        active,
    output logic [4:0]  spread_n_int,
    output logic [15:0] spread_frac
);

    localparam logic [20:0] WORD_FLOOR = {5'd10, 16'd0};
    localparam logic [4:0]  SETUP_LAST = 5'd31;

    logic [20:0] word;
    logic [20:0] headroom;
    logic [9:0]  rate_step;

    logic        start;
    logic        setting_up;
    logic [4:0]  count;
    logic [14:0] multiplicand;
    logic [9:0]  multiplier;
    logic [24:0] product;
    logic [14:0] peak_set;
    logic [14:0] peak_limited;
    logic        take;

    logic        warm;
    logic [24:0] slope;
    logic [9:0]  step;
    logic [19:0] phase;
    logic [20:0] phase_sum;
    logic        wrap;
    logic [34:0] ramp;
    logic [15:0] rise;
    logic [15:0] fall;
    logic [15:0] offset;
    logic [20:0] offset_limited;
    logic [20:0] lowered;
    logic        lowered_valid;

    assign word      = {n_int, frac};
    assign headroom  = word > WORD_FLOOR ? word - WORD_FLOOR : 21'd0;
    assign rate_step = rate == 10'd0 ? 10'd1 : rate;

    // Start a setup at the enable and at every later period
    assign phase_sum = {1'b0, phase} + {11'd0, step};
    assign wrap      = phase_sum[20];
    assign start     = enable && (!active || (!warm && wrap));

    // Form the peak and the slope by shift and add
    // Cycles 0 to 9 form W[20:12]·depth, cycle 10 loads the peak limited to
    // the headroom, cycles 11 to 20 form peak·step, and the results are taken
    // in cycle 31. The multiplier rotates, so it holds the step at the end.
    assign peak_set     = product[16:2];
    assign peak_limited = {6'd0, peak_set} > headroom ? headroom[14:0] : peak_set;
    assign take         = setting_up && count == SETUP_LAST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            setting_up   <= 1'b0;
            count        <= 5'd0;
            multiplicand <= 15'd0;
            multiplier   <= 10'd0;
            product      <= 25'd0;
        end else if (start) begin
            setting_up   <= 1'b1;
            count        <= 5'd0;
            multiplicand <= {6'd0, word[20:12]};
            multiplier   <= {2'd0, depth};
            product      <= 25'd0;
        end else if (setting_up) begin
            count <= count + 5'd1;
            if (take)
                setting_up <= 1'b0;
            if (count == 5'd10) begin
                multiplicand <= peak_limited;
                multiplier   <= rate_step;
                product      <= 25'd0;
            end else if (count < 5'd21) begin
                product    <= {product[23:0], 1'b0} + (multiplier[9] ? {10'd0, multiplicand} : 25'd0);
                multiplier <= {multiplier[8:0], multiplier[9]};
            end
        end
    end

    // Run whole periods from the peak of the channel
    // A period starts with the slope and step of the one before, and switches
    // to its own in cycle 32 by setting the phase and ramp to 32 steps of
    // them. The peak is read only in the falling half, so the setup's own
    // multiplicand serves as the peak. The first period waits in warm for
    // its setup with the word at the channel.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            warm   <= 1'b0;
            slope  <= 25'd0;
            step   <= 10'd0;
            phase  <= 20'd0;
            ramp   <= 35'd0;
        end else if (!active) begin
            active <= enable;
            warm   <= enable;
            phase  <= 20'd0;
            ramp   <= 35'd0;
        end else if (take) begin
            slope <= product;
            step  <= multiplier;
            if (warm) begin
                active <= enable;
                warm   <= 1'b0;
            end else begin
                phase <= {5'd0, multiplier, 5'd0};
                ramp  <= {5'd0, product, 5'd0};
            end
        end else if (!warm) begin
            if (wrap) begin
                active <= enable;
                phase  <= 20'd0;
                ramp   <= 35'd0;
            end else begin
                phase <= phase_sum[19:0];
                ramp  <= ramp + {10'd0, slope};
            end
        end
    end

    // Offset from the ramp, folded about the middle of the period
    // The ramp is peak·phase, so the falling half takes 2·peak less the ramp
    // rounded up, which is peak·(2^20 − phase)/2^19 rounded down.
    assign rise   = ramp[34:19];
    assign fall   = {multiplicand, 1'b0} - rise - {15'd0, |ramp[18:0]};
    assign offset = phase[19] ? fall : rise;

    // Lower the word a cycle ahead
    // The lowered word is registered so that only a multiplexer is added to
    // frac_acc's half-cycle path, and the word passes straight through while
    // the spread is off. The offset is limited to the headroom of the word in
    // use, so a channel change while the spread runs never takes the word
    // below N = 10.
    assign offset_limited = {5'd0, offset} > headroom ? headroom : {5'd0, offset};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lowered       <= WORD_FLOOR;
            lowered_valid <= 1'b0;
        end else begin
            lowered       <= word - offset_limited;
            lowered_valid <= active;
        end
    end

    assign {spread_n_int, spread_frac} = lowered_valid ? lowered : word;

endmodule
