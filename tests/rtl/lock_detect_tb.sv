// Self-checking testbench for lock_detect

`timescale 1ns / 1ps

module lock_detect_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       escape = 1'b0;
    logic       clear_count = 1'b0;
    logic       locked;
    logic       lost;
    logic [7:0] loss_count;

    `include "report.svh"
    int lost_pulses = 0;

    lock_detect dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .escape(escape),
        .clear_count(clear_count),
        .locked(locked),
        .lost(lost),
        .loss_count(loss_count)
    );

    always #2 clk = ~clk;

    always @(posedge clk)
        if (lost === 1'b1)
            lost_pulses++;

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("locked=%b lost=%b loss_count=%0d",
                                          locked, lost, loss_count));
    endtask

    // Run cycles with the escape flag given for each
    task automatic cycle(logic flag);
        escape = flag;
        @(posedge clk);
        #1;
    endtask

    task automatic clean(int cycles);
        repeat (cycles) cycle(1'b0);
    endtask

    // Lock from a clean start, 64 clean cycles
    task automatic relock();
        enable = 1'b0;
        cycle(1'b0);
        enable = 1'b1;
        clean(64);
    endtask

    initial begin
        $display("reset: asserting rst_n for two cycles");
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        check("reset: not locked, no losses", locked == 1'b0 && loss_count == 8'd0);

        // Lock after exactly 64 clean cycles
        enable = 1'b1;
        clean(63);
        check("63 clean cycles: not yet locked", locked == 1'b0);
        clean(1);
        check("64 clean cycles: locked", locked == 1'b1);

        // An escape before lock restarts the count
        relock();
        enable = 1'b0;
        cycle(1'b0);
        enable = 1'b1;
        clean(40);
        cycle(1'b1);
        clean(63);
        check("escape at cycle 41: not locked 63 cycles later", locked == 1'b0);
        clean(1);
        check("escape at cycle 41: locked 64 cycles later", locked == 1'b1);

        // Three escapes in 16 cycles keep the lock
        cycle(1'b1);
        clean(5);
        cycle(1'b1);
        clean(5);
        cycle(1'b1);
        clean(4);
        check("3 escapes in 16 cycles: still locked", locked == 1'b1 && loss_count == 8'd0);

        // Four escapes 16 cycles apart from end to end lose the lock
        relock();
        lost_pulses = 0;
        cycle(1'b1);
        clean(6);
        cycle(1'b1);
        clean(6);
        cycle(1'b1);
        check("3 escapes in 15 cycles: still locked", locked == 1'b1);
        cycle(1'b1);
        check("4 escapes in 16 cycles: lock lost", locked == 1'b0);
        clean(1);
        check("4 escapes in 16 cycles: one loss counted and signalled",
              loss_count == 8'd1 && lost_pulses == 1);

        // Four escapes spread over 17 cycles keep the lock
        relock();
        cycle(1'b1);
        clean(7);
        cycle(1'b1);
        clean(6);
        cycle(1'b1);
        cycle(1'b1);
        check("4 escapes over 17 cycles: still locked", locked == 1'b1 && loss_count == 8'd1);

        // Four escapes before lock signal a loss but count none
        enable = 1'b0;
        cycle(1'b0);
        enable = 1'b1;
        lost_pulses = 0;
        clean(10);
        repeat (4) cycle(1'b1);
        clean(1);
        check("4 escapes before lock: signalled, not counted",
              lost_pulses == 1 && loss_count == 8'd1 && locked == 1'b0);

        // Disabling drops the lock without counting a loss
        relock();
        enable = 1'b0;
        cycle(1'b0);
        check("disabled: lock dropped, no loss counted", locked == 1'b0 && loss_count == 8'd1);

        // Clear the count
        clear_count = 1'b1;
        cycle(1'b0);
        clear_count = 1'b0;
        check("clear: count is zero", loss_count == 8'd0);

        // Saturate the count at 255
        for (int loss = 0; loss < 260; loss++) begin
            relock();
            repeat (4) cycle(1'b1);
        end
        clean(1);
        check("260 losses: count saturates at 255", loss_count == 8'd255);

        finish();
    end

    initial stop_after(10ms);

endmodule
