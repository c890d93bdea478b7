// Self-checking testbench for dcc_loop

`timescale 1ns / 1ps

module dcc_loop_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       sign;
    logic [6:0] code;
    logic       chop;
    logic       done;

    `include "report.svh"

    // Detector stand-in: the duty crosses 50 % at balance (in codes), and
    // the comparator carries offset (in codes) that chopping reverses
    real balance = 40.3;
    real offset = 0.0;
    logic decision = 1'b0;
    int   code_changes = 0;

    dcc_loop #(.SETTLE(2)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .sign(sign),
        .code(code),
        .chop(chop),
        .done(done)
    );

    always #2 clk = ~clk;

    // Decide on the rising edge and hold the sign, as the latch does
    always @(posedge clk)
        decision <= ((real'(code) - balance) * (chop ? -1.0 : 1.0) + offset) > 0.0;
    assign sign = decision;

    always @(code)
        if (done === 1'b1)
            code_changes++;

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("code=%0d chop=%b done=%b balance=%0.1f offset=%0.1f",
                                          code, chop, done, balance, offset));
    endtask

    // Run the search from reset and wait for done
    task automatic search(real where, real skew);
        balance = where;
        offset = skew;
        enable = 1'b0;
        repeat (2) @(posedge clk);
        enable = 1'b1;
        fork
            wait (done === 1'b1);
            repeat (80) @(posedge clk);
        join_any
        disable fork;
        #1;
    endtask

    function automatic logic near(int value, real target, real tolerance);
        return (real'(value) - target) <= tolerance && (target - real'(value)) <= tolerance;
    endfunction

    initial begin
        fork
            stop_after(20us);
        join_none

        // Reset
        #0.5 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        #1;
        check("reset: middle code, chop low, not done", code == 7'd64 && chop == 1'b0 && done == 1'b0);

        // Search without offset, in 14 decisions of 2 cycles each
        search(40.3, 0.0);
        check("search without offset: done", done == 1'b1);
        check("search without offset: code at the balance", near(code, 40.3, 1.0));
        check("search without offset: chop back low", chop == 1'b0);

        // Search with offset either way, which the mean removes
        search(90.6, 6.0);
        check("offset +6 codes: code at the balance", near(code, 90.6, 1.0));
        search(90.6, -6.0);
        check("offset -6 codes: code at the balance", near(code, 90.6, 1.0));
        search(20.2, 9.0);
        check("offset +9 codes, low balance: code at the balance", near(code, 20.2, 1.0));

        // Codes at both ends saturate
        search(200.0, 0.0);
        check("balance above the range: top code", code == 7'd127);
        search(-50.0, 0.0);
        check("balance below the range: code 0", code == 7'd0);

        // Track a drift one step at a time
        search(60.4, 0.0);
        check("before the drift: code at the balance", near(code, 60.4, 1.0));
        code_changes = 0;
        balance = 64.4;
        repeat (40) @(posedge clk);
        #1;
        check("tracking: code follows the drift", near(code, 64.4, 1.0));
        check("tracking: at most one step a pair of decisions", code_changes >= 3 && code_changes <= 10);

        // Hold inside the offset, where the two chop states disagree
        search(60.4, 3.0);
        check("offset +3 codes: code at the balance", near(code, 60.4, 1.0));
        code_changes = 0;
        balance = 62.4;
        repeat (40) @(posedge clk);
        #1;
        check("tracking: code holds inside the offset", code_changes == 0);
        balance = 66.4;
        repeat (40) @(posedge clk);
        #1;
        check("tracking: code moves to the edge of the offset", code == 7'd64);

        // Disable
        enable = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        check("disabled: not done, chop low", done == 1'b0 && chop == 1'b0);
        finish();
    end

endmodule
