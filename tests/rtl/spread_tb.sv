// Self-checking testbench for spread

`timescale 1ns / 1ps

module spread_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic [7:0]  depth = 8'd82;
    logic [9:0]  rate = 10'd132;
    logic [4:0]  n_int = 5'd19;
    logic [15:0] frac = 16'h3000;
    logic        active;
    logic [4:0]  spread_n_int;
    logic [15:0] spread_frac;

    localparam int FLOOR = 10 * 65536;
    // Cycles from the enable to the start of the first period, spent on the setup
    localparam int SETUP = 32;

    int words[$];

    `include "report.svh"

    spread dut (.*);

    // 250 MHz reference
    always #2 clk = ~clk;

    function automatic int word_in();
        return n_int * 65536 + frac;
    endfunction

    function automatic int word_out();
        return spread_n_int * 65536 + spread_frac;
    endfunction

    function automatic int lowest_of();
        int low = words[0];
        foreach (words[index]) if (words[index] < low) low = words[index];
        return low;
    endfunction

    function automatic int lowest_of_range(int first, int last);
        int low = words[first];
        for (int index = first; index <= last; index++) if (words[index] < low) low = words[index];
        return low;
    endfunction

    function automatic int highest();
        int high = words[0];
        foreach (words[index]) if (words[index] > high) high = words[index];
        return high;
    endfunction

    // Peak offset of the rule, limited to the room above N = 10
    function automatic int peak_of(int word, int code);
        int peak = (word / 4096) * code / 4;
        return peak < word - FLOOR ? peak : word - FLOOR;
    endfunction

    // Enable at a rising edge and return the words of the next cycles, read at each falling edge
    task automatic record(int count);
        words = {};
        repeat (count) begin
            @(negedge clk);
            words.push_back(word_out());
        end
    endtask

    task automatic reset_dut();
        enable = 1'b0;
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
    endtask

    // Hold one period on a channel to the rule
    task automatic one_period(int n, int f, int code, int step);
        int word, peak, low, low_at, period, deepest_ok, sum, ends_ok;
        real mean;
        n_int = n[4:0];
        frac = f[15:0];
        depth = code[7:0];
        rate = step[9:0];
        reset_dut();
        @(negedge clk);
        enable = 1'b1;
        period = ((1 << 20) + step - 1) / step;
        record(SETUP + period + 4);
        word = word_in();
        peak = peak_of(word, code);

        // Deepest word, where it falls and the mean over the period
        low = word;
        low_at = 0;
        sum = 0;
        foreach (words[index]) begin
            if (words[index] < low) begin
                low = words[index];
                low_at = index - SETUP;
            end
            if (index >= SETUP && index < SETUP + period) sum += word - words[index];
        end
        mean = real'(sum) / period;
        // The phase passes the middle of the period within half a step, and the
        // fold keeps 12 bits.
        deepest_ok = (word - low) <= peak && (word - low) >= peak - peak * step / 1048576 - peak / 2048 - 2;
        report($sformatf("N = %0d + 0x%04h, depth %0d, rate %0d: deepest offset %0d of peak %0d", n, f[15:0], code, step,
                         word - low, peak), deepest_ok, $sformatf("deepest word 0x%06h", low));
        report($sformatf("N = %0d + 0x%04h: deepest in the middle of the period (cycle %0d of %0d)", n, f[15:0], low_at, period),
               low_at > period / 2 - period / 50 && low_at < period / 2 + period / 50, "");
        report($sformatf("N = %0d + 0x%04h: mean offset %0.1f is half the peak", n, f[15:0], mean),
               mean > 0.49 * peak - 1 && mean < 0.51 * peak + 1, "");
        ends_ok = lowest_of_range(0, SETUP + 1) == word && word - words[SETUP + period + 1] <= peak * step / 524288 + 2;
        report($sformatf("N = %0d + 0x%04h: the word holds the channel through the setup and ends a period there", n,
                         f[15:0]), ends_ok,
               $sformatf("lowest 0x%06h in the setup, end 0x%06h", lowest_of_range(0, SETUP + 1),
                         words[SETUP + period + 1]));
        report($sformatf("N = %0d + 0x%04h: never above the channel nor below N = 10", n, f[15:0]),
               highest() <= word && low >= FLOOR, "");
    endtask

    initial begin
        int word, peak, count, lowest, rises, falls;
        $display("reset: asserting rst_n for two cycles");
        reset_dut();

        // Spread off passes the word through
        for (int n = 10; n <= 20; n += 5) begin
            n_int = n[4:0];
            frac = n == 20 ? 16'h0000 : 16'h8001;
            record(8);
            report($sformatf("spread off: N = %0d + 0x%04h passes through", n, frac),
                   lowest_of() == word_in() && highest() == word_in() && !active, "");
        end

        // Whole periods at the reset settings and elsewhere
        one_period(19, 'h3000, 82, 132);
        one_period(19, 'h3000, 255, 700);
        one_period(12, 'h0001, 40, 300);
        one_period(10, 'h1000, 82, 1000);

        // Shape of the triangle: down for half a period, then up
        reset_dut();
        n_int = 5'd19;
        frac = 16'h3000;
        depth = 8'd82;
        rate = 10'd132;
        @(negedge clk);
        enable = 1'b1;
        record(SETUP);
        record((1 << 20) / 132);
        rises = 0;
        falls = 0;
        for (int index = 1; index < words.size(); index++) begin
            if (index < words.size() / 2 - 2 && words[index] > words[index - 1]) rises++;
            if (index > words.size() / 2 + 2 && words[index] < words[index - 1]) falls++;
        end
        report("frequency falls for half the period, then rises", rises == 0 && falls == 0,
               $sformatf("%0d rises in the first half, %0d falls in the second", rises, falls));

        // A cleared enable ends the period, then holds the channel
        record(3000);
        enable = 1'b0;
        count = 0;
        while (active && count < 10000) begin
            @(negedge clk);
            count++;
        end
        report($sformatf("a cleared enable stops at the end of the period (%0d cycles later)", count),
               count > 4500 && count < 5400, "");
        record(4);
        report("channel held once stopped", lowest_of() == word_in() && highest() == word_in(), "");

        // A depth written mid-period waits for the next one
        reset_dut();
        depth = 8'd82;
        @(negedge clk);
        enable = 1'b1;
        record(1000);
        depth = 8'd164;
        record(3500);
        peak = peak_of(word_in(), 82);
        report("new depth waits for the next period", word_in() - lowest_of() <= peak, "");
        record(8000);
        peak = peak_of(word_in(), 164);
        report("new depth taken at the next period", word_in() - lowest_of() > peak - peak / 1000 - 2,
               $sformatf("deepest offset %0d, peak %0d", word_in() - lowest_of(), peak));

        // A cleared enable during the first setup stops without a period
        reset_dut();
        depth = 8'd82;
        @(negedge clk);
        enable = 1'b1;
        record(4);
        enable = 1'b0;
        record(SETUP + 4);
        report("a cleared enable during the setup stops at its end with the channel held",
               !active && lowest_of() == word_in() && highest() == word_in(), $sformatf("active %b", active));

        // Rate 0 counts as 1
        reset_dut();
        rate = 10'd0;
        @(negedge clk);
        enable = 1'b1;
        record(2000);
        report("rate 0 still moves the word", lowest_of() < word_in() && lowest_of() > word_in() - 200,
               $sformatf("deepest offset %0d", word_in() - lowest_of()));

        // Never below N = 10, at the floor and just above it
        reset_dut();
        n_int = 5'd10;
        frac = 16'h0000;
        depth = 8'd255;
        rate = 10'd1023;
        @(negedge clk);
        enable = 1'b1;
        record(2100);
        report("N = 10 is not lowered", lowest_of() == FLOOR, $sformatf("lowest 0x%06h", lowest_of()));
        frac = 16'h0010;
        record(2100);
        report("N = 10 + 2^-12 goes down to within 1 LSB of N = 10", lowest_of() == FLOOR + 1,
               $sformatf("lowest 0x%06h", lowest_of()));

        // A channel change at the deepest point of a period
        n_int = 5'd19;
        frac = 16'h3000;
        rate = 10'd132;
        reset_dut();
        @(negedge clk);
        enable = 1'b1;
        record(SETUP + (1 << 19) / 132);
        lowest = word_out();
        n_int = 5'd10;
        frac = 16'h0000;
        count = 0;
        repeat (6) begin
            #0.1;
            if (word_out() < FLOOR) count++;
            @(negedge clk);
            if (word_out() < FLOOR) count++;
        end
        report($sformatf("channel change from 0x%06h to N = 10 at the deepest point stays at N = 10", lowest),
               count == 0 && word_out() == FLOOR, $sformatf("%0d cycles below", count));
        finish();
    end

    initial stop_after(10ms);

endmodule
