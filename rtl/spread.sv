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

    logic [20:0] word;
    logic [20:0] headroom;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] peak_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [14:0] peak_set;
    logic [14:0] peak;
    logic [7:0]  depth_held;

    logic [9:0]  step;
    logic [20:0] phase_sum;
    logic [19:0] phase;
    logic        wrap;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [18:0] fold;
    logic [26:0] offset_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [14:0] offset;
    logic [20:0] lowered;
    logic        lowered_valid;

    // Peak offset from the top 9 bits of the word
    // Dropping the low 12 bits makes the depth at most 1/160 of itself shallow
    // and keeps the multiplier at 9 by 8 bits.
    assign word         = {n_int, frac};
    assign headroom     = word > WORD_FLOOR ? word - WORD_FLOOR : 21'd0;
    assign peak_product = word[20:12] * depth_held;
    assign peak_set     = peak_product[16:2];
    assign peak         = {6'd0, peak_set} > headroom ? headroom[14:0] : peak_set;

    // Step the triangle's phase, a rate of 0 counting as 1 so that it always ends
    assign step      = rate == 10'd0 ? 10'd1 : rate;
    assign phase_sum = {1'b0, phase} + {11'd0, step};
    assign wrap      = phase_sum[20];
    assign fold      = phase[19] ? ~phase[18:0] : phase[18:0];
    assign offset_product = peak * fold[18:7];
    assign offset         = active ? offset_product[26:12] : 15'd0;

    // Run whole periods from the peak of the channel
    // The depth is taken at the start of each period and a cleared enable
    // stops the triangle only at the end of one, where the offset is near
    // zero, because a step of the whole depth would throw the loop out of lock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            phase      <= 20'd0;
            depth_held <= 8'd0;
        end else begin
            if (!active) begin
                active     <= enable;
                phase      <= 20'd0;
                depth_held <= depth;
            end else begin
                phase <= phase_sum[19:0];
                if (wrap) begin
                    active     <= enable;
                    depth_held <= depth;
                    if (!enable)
                        phase <= 20'd0;
                end
            end
        end
    end

    // Lower the word a cycle ahead
    // The lowered word is registered so that only a multiplexer is added to
    // frac_acc's half-cycle path, and the word passes straight through while
    // the spread is off. The offset never exceeds the headroom of the word it
    // is taken from, so the word never falls below N = 10. A channel change
    // while the spread runs reaches frac_acc one cycle later than without it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lowered       <= WORD_FLOOR;
            lowered_valid <= 1'b0;
        end else begin
            lowered       <= word - {6'd0, offset};
            lowered_valid <= active;
        end
    end

    assign {spread_n_int, spread_frac} = lowered_valid ? lowered : word;

endmodule
