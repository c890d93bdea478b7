// Self-checking testbench for dtc_lms

`timescale 1ns / 1ps

module dtc_lms_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        restart = 1'b0;
    logic [15:0] frac = 16'h3010;
    logic        sign = 1'b0;
    logic        chop = 1'b0;
    logic [2:0]  step = 3'd0;
    logic [5:0]  gain;
    logic        at_rail;
    logic        cal_done;

    // Sampling error model in DTC codes: (G - G_true)*(x - 1/2) plus the
    // comparator offset, whose sign follows chop
    real gain_true = 30.0;
    real offset = 0.0;
    int  residue = 0;

    // With dithered, the error follows G's fraction bits too, as a DTC
    // dithered between two codes would, so G can settle inside one code
    logic dithered = 1'b0;

    `include "report.svh"

    dtc_lms dut (.*);

    always #2 clk = ~clk;

    // Clear the residue with the accumulator's reset
    always @(negedge rst_n) begin
        residue = 0;
        chop = 1'b0;
    end

    // Launch the codes, the chop and the next decision
    always @(negedge clk) begin
        real x;
        real error;
        #0.1;
        if (rst_n) begin
            residue = (residue + frac) % 65536;
            chop = enable ? !chop : 1'b0;
        end
        x = (residue % 2048) == 0 ? 0.5 : 1.0 - (residue % 2048) / 2048.0;
        error = ((dithered ? dut.accumulator / 128.0 : gain) - gain_true) * (x - 0.5) + (chop ? -offset : offset);
        sign = error > 0.0;
    end

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("gain=%0d at_rail=%b cal_done=%b",
                                          gain, at_rail, cal_done));
    endtask

    task automatic start(int f, real truth, real comparator_offset, int shift);
        enable = 1'b0;
        frac = f[15:0];
        gain_true = truth;
        offset = comparator_offset;
        step = shift[2:0];
        @(posedge clk);
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        @(posedge clk);
        #0.5 enable = 1'b1;
    endtask

    task automatic run(int cycles);
        repeat (cycles) @(posedge clk);
        #0.5;
    endtask

    // Track the largest and smallest G of a run
    int gain_low = 63;
    int gain_high = 0;
    always @(posedge clk) begin
        if (rst_n && gain < gain_low) gain_low = gain;
        if (rst_n && gain > gain_high) gain_high = gain;
    end

    task automatic clear_range();
        gain_low = gain;
        gain_high = gain;
    endtask

    initial begin
        int moved;
        int expected;

        $display("reset: asserting rst_n");
        #0.1 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        check("reset: G = 14, no flags", gain == 6'd14 && !at_rail && !cal_done);

        // Converge on N = 19.1875 + 2^-12 from both sides
        start(16'h3010, 30.0, 0.0, 0);
        run(4000);
        check("N = 19.1875 + 2^-12, G_true = 30: G within 1 of 30 after 4000 cycles",
              gain >= 6'd29 && gain <= 6'd31);
        check("G_true = 30: cal_done set", cal_done == 1'b1);
        start(16'h3010, 5.0, 0.0, 0);
        run(4000);
        check("N = 19.1875 + 2^-12, G_true = 5: G within 1 of 5", gain >= 6'd4 && gain <= 6'd6);
        start(16'h3123, 40.0, 0.0, 0);
        run(2000);
        check("N = 19.1938, G_true = 40: G within 1 of 40", gain >= 6'd39 && gain <= 6'd41);

        // A comparator offset above the signature leaves G where it is
        start(16'h3010, 40.0, 100.0, 0);
        clear_range();
        run(10000);
        check("offset 100 codes, G_true = 40: G held at 14 for 10000 cycles",
              gain_low == 14 && gain_high == 14);
        start(16'h3010, 40.0, -100.0, 0);
        clear_range();
        run(10000);
        check("offset -100 codes: G held at 14 for 10000 cycles", gain_low == 14 && gain_high == 14);

        // A residue that never uses the DTC holds G (R2)
        start(16'h3000, 40.0, 3.0, 0);
        clear_range();
        run(10000);
        check("N = 19.1875 with offset and signature: G held for 10000 cycles",
              gain_low == 14 && gain_high == 14);

        // A fine residue frozen at 0x200 by a channel change holds G (R12)
        start(16'h0200, 40.0, 3.0, 0);
        run(1);
        frac = 16'h0800;
        clear_range();
        run(5000);
        check("fine residue frozen at 0x200: G held for 5000 cycles", gain_low == 14 && gain_high == 14);

        // F = 1 pairs only across the wrap of the fine residue, once in 2048 cycles
        start(16'h0001, 40.0, 0.0, 0);
        clear_range();
        run(3000);
        check("F = 1 with signature: G moves by at most 2 in 3000 cycles", gain_high - 14 <= 2 && gain_low == 14);
        start(16'h0001, 14.0, 50.0, 0);
        clear_range();
        run(3000);
        check("F = 1 with offset alone: G held", gain_low == 14 && gain_high == 14);

        // Step as a right shift: 1/8 code a pair at step 3
        start(16'h3010, 63.0, 0.0, 0);
        run(1024);
        moved = gain - 14;
        start(16'h3010, 63.0, 0.0, 3);
        run(1024);
        expected = (4 + moved) / 8;
        check($sformatf("step 3 moves G by %0d against %0d pairs (expected %0d)", gain - 14, moved, expected),
              moved > 8 && gain - 14 == expected);

        // A fine step that settles inside one G code still calls the calibration done
        dithered = 1'b1;
        start(16'h3123, 20.53, 0.0, 3);
        run(4000);
        clear_range();
        run(1000);
        check("step 3, dithered G_true = 20.53: G held at 20 and cal_done",
              gain_low == 20 && gain_high == 20 && cal_done == 1'b1);
        dithered = 1'b0;

        // Calibrations that cannot succeed reach a rail
        start(16'h3123, 90.0, 0.0, 0);
        run(3000);
        check("G_true = 90: G at 63 and at_rail", gain == 6'd63 && at_rail == 1'b1);
        start(16'h3123, -20.0, 0.0, 0);
        run(3000);
        check("G_true = -20: G at 0 and at_rail", gain == 6'd0 && at_rail == 1'b1);

        // Disabled, G holds
        start(16'h3123, 40.0, 0.0, 0);
        enable = 1'b0;
        clear_range();
        run(2000);
        check("disabled: G held", gain_low == 14 && gain_high == 14);

        // Restart clears cal_done and keeps G
        start(16'h3123, 40.0, 0.0, 0);
        run(2000);
        check("G_true = 40 again: cal_done", cal_done == 1'b1);
        moved = gain;
        restart = 1'b1;
        run(1);
        restart = 1'b0;
        check("restart: cal_done cleared, G kept", cal_done == 1'b0 && gain == moved[5:0]);

        finish();
    end

    initial stop_after(10ms);

endmodule
