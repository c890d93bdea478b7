// Band search by counting the divider

`timescale 1ns / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        start,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic        step_up,
    input  logic        step_down,
    output logic [5:0]  band,
    output logic        busy,
    output logic        window,
    output logic        done
);

    // Step of 36 reference cycles: 32 of count, then three while the stopped
    // count crosses the synchroniser and is compared, and one for the ring to
    // settle on the next band. Six steps take 216 cycles (0.86 us).
    localparam int STEP_CYCLES = 36;
    localparam int COUNT_CYCLES = 32;
    localparam int DECIDE_CYCLE = STEP_CYCLES - 1;

    logic [5:0] cycle;
    logic [2:0] bit_index;
    logic       count_clear;

    // Divider-clock counter
    logic [7:0] count_binary;
    logic [7:0] count_gray;

    // Reference-clock side
    logic [7:0]  gray_meta;
    logic [7:0]  gray_sync;
    logic [7:0]  total;
    logic [7:0]  total_before;
    logic [7:0]  count;
    logic [22:0] scaled;
    logic        too_slow;
    logic        keep;
    logic [7:0]  count_low;
    logic [7:0]  count_high;
    logic [7:0]  low_now;
    logic [7:0]  high_now;
    logic [24:0] pair_scaled;
    logic        nearer_up;

    // Count divider edges in Gray code
    // The counter is cleared only while no search runs, and it is never
    // cleared between steps. Each step's count is the difference of two
    // totals read while the divider is held in reset, so the count is still
    // when it is sampled and the clear never releases near a divider edge.
    // The first total of a search is read as its first window opens, which
    // needs the divider held for the two cycles before the start.
    always_ff @(posedge div_clk or posedge count_clear) begin
        if (count_clear) begin
            count_binary <= 8'd0;
            count_gray   <= 8'd0;
        end else begin
            count_binary <= count_binary + 8'd1;
            count_gray   <= (count_binary + 8'd1) ^ ((count_binary + 8'd1) >> 1);
        end
    end

    // Synchronise the stopped count into the reference domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 8'd0;
            gray_sync <= 8'd0;
        end else begin
            gray_meta <= count_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb
        for (int i = 0; i < 8; i++)
            total[i] = ^(gray_sync >> i);

    // Compare 10 times the count with 32*N, both scaled by 2^11
    assign count    = total - total_before;
    assign scaled   = (23'(count) * 23'd10) << 11;
    assign too_slow = scaled < {2'd0, n_int, frac};
    assign keep     = count != 8'd0 && too_slow;

    // Nearer of the two bands that bracket the channel
    // The last kept band is the highest one found too slow, and the last
    // rejected one, tried at the lowest bit that ends clear, is always the
    // band above it, so both counts are in hand at the last step (this
    // step's count and the one kept before). The band above is taken when
    // the two counts' mean lies below 32*N/10, so the channel is nearer it.
    // A count of zero stands for a band never kept, or one whose divider
    // stopped, and leaves the band below.
    assign low_now     = keep ? count : count_low;
    assign high_now    = keep ? count_high : count;
    assign pair_scaled = (25'({1'b0, low_now} + {1'b0, high_now}) * 25'd10) << 11;
    assign nearer_up   = low_now != 8'd0 && high_now != 8'd0 && pair_scaled < {3'd0, n_int, frac, 1'b0};

    // Open the divider for exactly 32 reference cycles of each step
    assign window = busy && cycle < 6'(COUNT_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= 6'd0;
            bit_index    <= 3'd5;
            busy         <= 1'b0;
            done         <= 1'b0;
            band         <= 6'd0;
            total_before <= 8'd0;
            count_clear  <= 1'b1;
            count_low    <= 8'd0;
            count_high   <= 8'd0;
        end else begin
            count_clear <= !busy && !start;

            if (start) begin
                // Try the top bit first
                busy         <= 1'b1;
                done         <= 1'b0;
                cycle        <= 6'd0;
                bit_index    <= 3'd5;
                band         <= 6'b100000;
                count_low    <= 8'd0;
                count_high   <= 8'd0;
            end else if (busy) begin
                if (cycle == 6'd0)
                    total_before <= total;

                if (cycle != 6'(DECIDE_CYCLE)) begin
                    cycle <= cycle + 6'd1;
                end else begin
                    cycle <= 6'd0;

                    // Keep the bit only when the ring is too slow
                    // A zero count means that the divider stopped, which
                    // happens only above its speed, so it reads as too fast.
                    if (keep) begin
                        count_low <= count;
                    end else begin
                        band[bit_index] <= 1'b0;
                        count_high      <= count;
                    end

                    // Try the next bit or finish on the nearer band
                    if (bit_index == 3'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        band <= {band[5:1], keep} + {5'd0, nearer_up};
                    end else begin
                        bit_index              <= bit_index - 3'd1;
                        band[bit_index - 3'd1] <= 1'b1;
                    end
                end
            end else if (step_up && band != 6'd63) begin
                band <= band + 6'd1;
            end else if (step_down && band != 6'd0) begin
                band <= band - 6'd1;
            end
        end
    end

endmodule
