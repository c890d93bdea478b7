// Reset test of the logic top

`timescale 1ns / 1ps

module logic_reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        sign = 1'b0;
    logic        escape = 1'b0;
    logic        div_late = 1'b0;
    logic        vctrl_low = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        duty_sign = 1'b0;
    logic [3:0]  bus_addr = 4'd0;
    logic [15:0] bus_wdata = 16'd0;
    logic        bus_we = 1'b0;
    logic [15:0] bus_rdata;
    logic [4:0]  ratio;
    logic [1:0]  quad;
    logic [2:0]  pi_code;
    logic [5:0]  dtc_code;
    logic        div_rst;
    logic        chop;
    logic [5:0]  band;
    logic        bias_en;
    logic        preset_en;
    logic        fll_en;
    logic        fll_bypass;
    logic        loop_en;
    logic        locked;
    logic        cal_fail;
    logic [6:0]  dcc_code;
    logic        duty_chop;
    logic [3:0]  state;

    pll_logic dut (.*);

    // Reference at 250 MHz, divider output at about 480 MHz
    always #2 ref_clk = ~ref_clk;
    always #1.04 div_clk = ~div_clk;

    initial begin
        // Assert the reset at time zero and hold it for four cycles
        $display("reset: rst_n low for 4 reference cycles, every input driven");
        #0.1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        $display("reset: released, running 4 reference cycles");
        repeat (4) @(posedge ref_clk);
        #1;

        // Print every output bit
        $display("output ratio 5 %b", ratio);
        $display("output quad 2 %b", quad);
        $display("output pi_code 3 %b", pi_code);
        $display("output dtc_code 6 %b", dtc_code);
        $display("output div_rst 1 %b", div_rst);
        $display("output chop 1 %b", chop);
        $display("output band 6 %b", band);
        $display("output bias_en 1 %b", bias_en);
        $display("output preset_en 1 %b", preset_en);
        $display("output fll_en 1 %b", fll_en);
        $display("output fll_bypass 1 %b", fll_bypass);
        $display("output loop_en 1 %b", loop_en);
        $display("output locked 1 %b", locked);
        $display("output cal_fail 1 %b", cal_fail);
        $display("output dcc_code 7 %b", dcc_code);
        $display("output duty_chop 1 %b", duty_chop);
        $display("output state 4 %b", state);

        // Read every address
        for (int address = 0; address < 16; address++) begin
            bus_addr = address[3:0];
            #0.1 $display("read %0d 16 %b", address, bus_rdata);
        end
        $display("reset test done");
        $finish;
    end

endmodule
