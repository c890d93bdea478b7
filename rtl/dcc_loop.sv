// Duty-cycle correction loop

`timescale 1ns / 1ps

module dcc_loop #(
    parameter int SETTLE = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       sign,
    output logic [6:0] code,
    output logic       chop,
    output logic       done
);

    localparam logic [6:0] MIDDLE = 7'd64;
    localparam int COUNT_BITS = $clog2(2 * SETTLE + 1);
    localparam logic [COUNT_BITS-1:0] SHORT_LAST = COUNT_BITS'(SETTLE - 1);
    localparam logic [COUNT_BITS-1:0] LONG_LAST  = COUNT_BITS'(2 * SETTLE - 1);

    typedef enum logic [1:0] {IDLE, SEARCH, TRACK} state_t;

    state_t      state;
    logic [COUNT_BITS-1:0] wait_count;
    logic        long_wait;
    logic [2:0]  bit_index;
    logic [6:0]  kept;
    logic [6:0]  found_straight;
    logic        high_first;
    logic        pair_second;
    logic        duty_high;
    logic        decide;
    logic [7:0]  sum_high;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  sum_low;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [6:0]  mean_high;
    logic [6:0]  mean_low;
    logic [6:0]  flip_mean;

    // Read the comparator through the chopper
    // sign is high when the detector's plus input is above its minus input,
    // and chop swaps the two averages, so the output duty is high when sign
    // and chop differ.
    assign duty_high = sign ^ chop;
    // Wait twice as long for the first two trials of a search
    // They follow steps of up to 64 and 32 codes, whose averages still lag
    // by a fifth of the step after two cycles at ss, which is enough to keep
    // a wrong upper bit.
    assign long_wait = state == SEARCH && bit_index >= 3'd5;
    assign decide    = wait_count == (long_wait ? LONG_LAST : SHORT_LAST);

    // Take the balance half a code above the mean of the two flipping codes
    // Each flipping code is the last one below the balance, so the balance
    // lies half a code above it on average.
    // A sum of zero means the duty read high at every code, so code 0 stays.
    // Both outcomes of the last decision are formed ahead and the sign only
    // picks one, because it settles 500 ps before the falling edge.
    assign sum_high  = {1'b0, found_straight} + {1'b0, kept};
    assign sum_low   = sum_high + 8'd1;
    assign mean_high = sum_high == 8'd0 ? 7'd0 : sum_high[7:1] == 7'd127 ? 7'd127 : sum_high[7:1] + 7'd1;
    assign mean_low  = sum_low[7:1] == 7'd127 ? 7'd127 : sum_low[7:1] + 7'd1;
    assign flip_mean = duty_high ? mean_high : mean_low;

    // Launch the code and chop on the falling edge
    // The comparator decides on the rising edge and holds its sign, so the
    // sign read here is from the rising edge half a cycle before, and the
    // averages have settled for SETTLE - 1/2 cycles since the last code.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            wait_count     <= '0;
            bit_index      <= 3'd6;
            kept           <= 7'd0;
            found_straight <= 7'd0;
            high_first     <= 1'b0;
            pair_second    <= 1'b0;
            code           <= MIDDLE;
            chop           <= 1'b0;
            done           <= 1'b0;
        end else if (!enable) begin
            state       <= IDLE;
            wait_count  <= '0;
            chop        <= 1'b0;
            done        <= 1'b0;
            pair_second <= 1'b0;
        end else begin
            wait_count <= decide ? '0 : wait_count + 1'b1;
            case (state)
                // Start the search in the straight chop state
                IDLE: begin
                    state      <= SEARCH;
                    bit_index  <= 3'd6;
                    kept       <= 7'd0;
                    code       <= MIDDLE;
                    wait_count <= '0;
                end

                // Keep each trial bit while the duty stays low
                // Each chop state gives its own flipping code, the last code
                // at which the duty still reads low. The mean of the two is
                // free of the comparator's offset.
                SEARCH: begin
                    if (decide) begin
                        if (bit_index != 3'd0) begin
                            kept      <= duty_high ? kept : code;
                            bit_index <= bit_index - 3'd1;
                            code      <= (duty_high ? kept : code) | (7'd1 << (bit_index - 3'd1));
                        end else if (!chop) begin
                            found_straight <= duty_high ? kept : code;
                            chop      <= 1'b1;
                            kept      <= 7'd0;
                            bit_index <= 3'd6;
                            code      <= MIDDLE;
                        end else begin
                            code  <= flip_mean;
                            chop  <= 1'b0;
                            state <= TRACK;
                            done  <= 1'b1;
                        end
                    end
                end

                // Step one code when both chop states of a pair agree
                // Inside the comparator's offset the two states disagree and
                // the code holds, so tracking follows only a drift larger
                // than the offset.
                TRACK: begin
                    if (decide) begin
                        chop        <= !chop;
                        pair_second <= !pair_second;
                        if (!pair_second)
                            high_first <= duty_high;
                        else if (high_first && duty_high && code != 7'd0)
                            code <= code - 7'd1;
                        else if (!high_first && !duty_high && code != 7'd127)
                            code <= code + 7'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
