// Self-checking testbench for band_search

`timescale 1ns / 1ps

module band_search_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        start = 1'b0;
    logic [4:0]  n_int = 5'd19;
    logic [15:0] frac = 16'h3000;
    logic        step_up = 1'b0;
    logic        step_down = 1'b0;
    logic [5:0]  band;
    logic        busy;
    logic        window;
    logic        done;
    logic        div_rst = 1'b1;

    // Ring model: f = base + slope*band (GHz), the divider stops above its
    // speed, and the MMD gives one rising edge every 10 ring periods
    real base = 2.403;
    real slope = 0.1;
    real divider_limit = 1.0;

    `include "report.svh"
    int window_cycles = 0;

    band_search dut (.*);

    always #2 clk = ~clk;

    // Hold the divider in reset outside the window, as the top does
    always @(posedge clk)
        div_rst <= !window;

    always @(posedge clk)
        if (window === 1'b1)
            window_cycles++;

    function automatic real ring_ghz(int code);
        return base + slope * code;
    endfunction

    // Divider output while released
    always begin
        real period;
        wait (div_rst == 1'b0);
        period = 10.0 / ring_ghz(band);
        if (ring_ghz(band) / 10.0 > divider_limit) begin
            wait (div_rst == 1'b1);
        end else begin
            #(period / 2);
            if (div_rst == 1'b0) div_clk = 1'b1;
            #(period / 2);
            div_clk = 1'b0;
        end
    end

    // Edges in 32 reference cycles, the first half a period after release
    function automatic int model_count(int code);
        real period = 10.0 / ring_ghz(code);
        if (ring_ghz(code) / 10.0 > divider_limit)
            return 0;
        return $rtoi($floor((128.0 - period / 2) / period)) + 1;
    endfunction

    // Binary search by the rule: keep a bit while 10*count < 32*N
    function automatic int model_band(int n, int f);
        int code = 0;
        real n_value = n + f / 65536.0;
        for (int b = 5; b >= 0; b--) begin
            int count;
            code = code | (1 << b);
            count = model_count(code);
            if (count == 0 || 10.0 * count >= 32.0 * n_value)
                code = code & ~(1 << b);
        end
        // Then the nearer of the highest band found too slow and the one above
        if (code != 0 && code != 63 && model_count(code + 1) != 0 &&
            10.0 * (model_count(code) + model_count(code + 1)) < 64.0 * n_value)
            code = code + 1;
        return code;
    endfunction

    // Distance of a band's count from the channel, 10*count against 32*N
    function automatic real miss(int code, real n_value);
        real d = 10.0 * model_count(code) - 32.0 * n_value;
        return d < 0 ? -d : d;
    endfunction

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("band=%0d busy=%b done=%b",
                                          band, busy, done));
    endtask

    // Run one search and check its band and length
    task automatic search(string label, int n, int f);
        int expected = model_band(n, f);
        int cycles = 0;
        n_int = n[4:0];
        frac = f[15:0];
        start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        window_cycles = 0;
        while (done !== 1'b1 && cycles < 1000) begin
            @(posedge clk);
            #1 cycles++;
        end
        check($sformatf("%s: band %0d (expected %0d)", label, band, expected), band == expected[5:0]);
        if (band != 6'd0 && band != 6'd63 && model_count(band + 1) != 0 && model_count(band - 1) != 0)
            check($sformatf("%s: band %0d is nearer the channel than bands %0d and %0d", label, band, band - 1, band + 1),
                  miss(band, n + f / 65536.0) <= miss(band - 1, n + f / 65536.0) &&
                  miss(band, n + f / 65536.0) <= miss(band + 1, n + f / 65536.0));
        check($sformatf("%s: %0d cycles (expected 216), divider open %0d cycles (expected 192)",
                        label, cycles, window_cycles), cycles == 216 && window_cycles == 192);
    endtask

    task automatic step(logic up);
        step_up = up;
        step_down = !up;
        @(posedge clk);
        #1 step_up = 1'b0;
        step_down = 1'b0;
    endtask

    initial begin
        $display("reset: asserting rst_n for two cycles");
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        check("reset: idle, divider held", !busy && !done && !window && div_rst);

        // Channels across the range
        search("N = 19.1875", 19, 16'h3000);
        search("N = 10.0625", 10, 16'h1000);
        search("N = 19.9375", 19, 16'hf000);
        search("N = 19.1875 + 2^-12", 19, 16'h3010);
        search("N = 14.5", 14, 16'h8000);
        search("N = 12.25", 12, 16'h4000);

        // 10*count equal to 32*N reads as fast enough (band 26 counts 64 at N = 20)
        check("model: band 26 counts exactly 64", model_count(26) == 64);
        // and the search keeps 25, then takes 26 as the nearer band
        search("N = 20, exact compare", 20, 0);
        check("N = 20: band 26, whose count meets 32*N exactly", band == 6'd26);

        // A divider that stops above 0.6 GHz must not walk the search up
        divider_limit = 0.6;
        search("N = 19.9375, divider stops above band 36", 19, 16'hf000);
        check("stopped divider: band below the stop", band <= 6'd35);
        divider_limit = 1.0;

        // A ring too slow for every band ends at the top, then steps
        base = 0.5;
        slope = 0.01;
        search("ring too slow in every band", 19, 16'h3000);
        check("too slow: band 63", band == 6'd63);
        step(1'b1);
        check("step up at 63 holds 63", band == 6'd63);
        step(1'b0);
        check("step down from 63 gives 62", band == 6'd62);
        step(1'b1);
        check("step up from 62 gives 63", band == 6'd63);

        // A divider that never runs ends at the bottom
        divider_limit = 0.0;
        search("divider never runs", 19, 16'h3000);
        check("no count: band 0", band == 6'd0);
        step(1'b0);
        check("step down at 0 holds 0", band == 6'd0);
        step(1'b1);
        check("step up from 0 gives 1", band == 6'd1);

        // A new start during a search restarts it
        divider_limit = 1.0;
        base = 2.403;
        slope = 0.1;
        start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (50) @(posedge clk);
        search("restart after 50 cycles, N = 19.1875", 19, 16'h3000);

        finish();
    end

    initial stop_after(1ms);

endmodule
