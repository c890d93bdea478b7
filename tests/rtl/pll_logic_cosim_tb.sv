// Divider release and skew of the co-simulation top

`timescale 1ns / 1ps

module pll_logic_cosim_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd19;
    logic [15:0] frac = 16'h3000;
    logic [3:0]  skew = 4'd0;
    logic [17:0] out;
    logic [4:0]  ratio;
    logic        div_rst;

    int passed = 0;
    int failed = 0;

    pll_logic_cosim dut (
        .in({skew, n_int, frac, rst_n, ref_clk}),
        .out(out)
    );

    assign ratio   = out[4:0];
    assign div_rst = out[16];

    // Compare the divider's reset and ratio with their expected values
    task automatic expect_state(string label, logic expected_rst, int expected_ratio);
        if (div_rst !== expected_rst || (expected_ratio >= 0 && ratio !== expected_ratio[4:0])) begin
            failed++;
            $display("FAIL %s: div_rst=%b ratio=%0d, expected div_rst=%b ratio=%0d",
                     label, div_rst, ratio, expected_rst, expected_ratio);
        end else begin
            passed++;
        end
    endtask

    // Expected ratio of a launch after reset on N = 19.1875
    // The accumulator adds 3/16 a launch and carries when it wraps, and
    // launches 2 to skew + 1 add one VCO period each.
    function automatic int expected_ratio(int launch, int skew_periods);
        int ratio = 19 + (3 * launch) / 16 - (3 * (launch - 1)) / 16;
        if (launch >= 2 && launch <= skew_periods + 1)
            ratio += 1;
        return ratio;
    endfunction

    // Leave reset at a point of the reference cycle and follow 18 launches
    task automatic release_case(string label, real release_ns, int skew_periods);
        $display("skew %0d, reset released %0.1f ns after a rising edge: %s", skew_periods, release_ns, label);
        skew = skew_periods[3:0];
        rst_n = 1'b0;
        ref_clk = 1'b0;
        #1 expect_state("held in reset", 1'b1, -1);
        #1 ref_clk = 1'b1;
        #(release_ns) rst_n = 1'b1;
        #(2.0 - release_ns) ref_clk = 1'b0;
        #0.1 expect_state("first launch", 1'b1, expected_ratio(1, skew_periods));
        #1.9 ref_clk = 1'b1;
        #0.1 expect_state("released on the next rising edge", 1'b0, expected_ratio(1, skew_periods));
        for (int launch = 2; launch <= 18; launch++) begin
            #1.9 ref_clk = 1'b0;
            #0.1 expect_state($sformatf("launch %0d", launch), 1'b0, expected_ratio(launch, skew_periods));
            #1.9 ref_clk = 1'b1;
        end
    endtask

    initial begin
        // Leave reset before the first reference edge, with the clock low
        $display("reset released before the first reference edge");
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        #1 expect_state("no edge yet", 1'b1, -1);
        #1 ref_clk = 1'b1;
        #0.1 expect_state("first rising edge, no ratio launched", 1'b1, -1);
        #1.9 ref_clk = 1'b0;
        #0.1 expect_state("first falling edge", 1'b1, 19);
        #1.9 ref_clk = 1'b1;
        #0.1 expect_state("second rising edge", 1'b0, 19);

        release_case("while the clock is high", 0.5, 4);
        release_case("just before the falling edge", 1.9, 3);
        release_case("while the clock is high", 0.5, 0);
        release_case("while the clock is high", 0.5, 7);
        release_case("while the clock is high", 0.5, 15);
        release_case("just before the falling edge", 1.9, 1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
