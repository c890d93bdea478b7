// DTC gain calibration by sign-LMS

`timescale 1ns / 1ps

module dtc_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] frac,
    input  logic        sign,
    input  logic        chop,
    input  logic [2:0]  step,
    output logic [5:0]  gain,
    output logic        at_rail,
    output logic        cal_done
);

    // G accumulator of 6 code bits and 7 fraction bits, started in the middle
    // of the reset code 14 so that the first small update does not move G
    localparam int FRACTION_BITS = 7;
    localparam logic [12:0] GAIN_START = {6'd14, 7'b1000000};
    localparam logic [12:0] GAIN_TOP = 13'h1fff;

    // Pair two cycles at most 4 apart, so that the loop's own error moves
    // little between them (16 ns against the loop's time constant of 20 ns)
    localparam int PAIR_SPAN = 4;

    // Fine residues with |x - 1/2| above 1/8, x = 1 - fine/2^11
    localparam logic [10:0] HIGH_BELOW = 11'd768;
    localparam logic [10:0] LOW_ABOVE = 11'd1280;

    logic [15:0] residue;
    logic [10:0] fine;
    logic        sample_sign;
    logic        sample_chop;
    logic        sample_valid;

    logic        high_side;
    logic        low_side;
    logic        qualifies;

    logic [1:0]  slot_valid;
    logic [1:0]  slot_high;
    logic [1:0]  slot_sign;
    logic [2:0]  slot_age [2];

    logic        pair;
    logic        late_high;
    logic        late_low;
    logic [12:0] accumulator;
    logic [12:0] increment;
    logic [12:0] accumulator_next;
    logic        going_up;
    logic        last_up;
    logic        moved;
    logic [1:0]  reversals;
    logic [4:0]  balanced;

    // Shadow the accumulator of frac_acc
    // It is reset and clocked exactly as frac_acc's own, so at each falling
    // edge it still holds the residue whose codes the incoming sign judged.
    // The chop register likewise still holds the state of that decision.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue      <= 16'd0;
            fine         <= 11'd0;
            sample_sign  <= 1'b0;
            sample_chop  <= 1'b0;
            sample_valid <= 1'b0;
        end else begin
            residue      <= residue + frac;
            fine         <= residue[10:0];
            sample_sign  <= sign;
            sample_chop  <= chop;
            sample_valid <= enable;
        end
    end

    // Use only residues that move the DTC, away from x = 1/2
    assign high_side = fine != 11'd0 && fine < HIGH_BELOW;
    assign low_side  = fine > LOW_ABOVE;
    assign qualifies = sample_valid && enable && (high_side || low_side);

    // Pair with an earlier cycle of the same chop state on the other side
    // The comparator's offset changes sign with chop, so it is the same in
    // both cycles of a pair and cancels in their difference.
    assign pair = qualifies && slot_valid[sample_chop] && slot_high[sample_chop] != high_side;
    assign late_high = high_side ? sample_sign : slot_sign[sample_chop];
    assign late_low  = high_side ? slot_sign[sample_chop] : sample_sign;

    // Step G down when late where the DTC adds most, up in the opposite case
    assign increment = 13'(1 << FRACTION_BITS) >> step;
    assign going_up  = !late_high && late_low;

    always_comb begin
        if (late_high && !late_low)
            accumulator_next = accumulator > increment ? accumulator - increment : 13'd0;
        else if (going_up)
            accumulator_next = GAIN_TOP - accumulator > increment ? accumulator + increment : GAIN_TOP;
        else
            accumulator_next = accumulator;
    end

    assign gain      = accumulator[12:FRACTION_BITS];
    assign at_rail   = gain == 6'd0 || gain == 6'd63;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot_valid  <= 2'b00;
            slot_high   <= 2'b00;
            slot_sign   <= 2'b00;
            slot_age[0] <= 3'd0;
            slot_age[1] <= 3'd0;
            accumulator <= GAIN_START;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversals   <= 2'd0;
            balanced    <= 5'd0;
            cal_done    <= 1'b0;
        end else if (!enable || restart) begin
            slot_valid <= 2'b00;
            if (restart) begin
                moved     <= 1'b0;
                reversals <= 2'd0;
                balanced  <= 5'd0;
                cal_done  <= 1'b0;
            end
        end else begin
            // Age the waiting cycles and drop those too old to pair
            for (int c = 0; c < 2; c++) begin
                if (slot_valid[c]) begin
                    slot_age[c] <= slot_age[c] + 3'd1;
                    if (slot_age[c] >= 3'(PAIR_SPAN - 1))
                        slot_valid[c] <= 1'b0;
                end
            end

            if (pair) begin
                slot_valid[sample_chop] <= 1'b0;
                accumulator <= accumulator_next;

                // Count the turns of the G code and the pairs that leave it alone
                if (accumulator_next[12:FRACTION_BITS] == gain)
                    balanced <= balanced == 5'd16 ? balanced : balanced + 5'd1;
                else
                    balanced <= 5'd0;

                if (accumulator_next[12:FRACTION_BITS] != gain) begin
                    if (moved && last_up != going_up && reversals != 2'd3)
                        reversals <= reversals + 2'd1;
                    moved   <= 1'b1;
                    last_up <= going_up;
                end
            end else if (qualifies) begin
                slot_valid[sample_chop] <= 1'b1;
                slot_high[sample_chop]  <= high_side;
                slot_sign[sample_chop]  <= sample_sign;
                slot_age[sample_chop]   <= 3'd0;
            end

            // Call the calibration done once G has turned back twice, or
            // once 16 pairs in a row have left the G code where it was
            if (reversals == 2'd2 || balanced == 5'd16)
                cal_done <= 1'b1;
        end
    end

endmodule
