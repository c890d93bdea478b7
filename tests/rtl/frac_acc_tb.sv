// Self-checking testbench for frac_acc

`timescale 1ns / 1ps

module frac_acc_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] n_int = 5'd19;
    logic [15:0] frac = 16'd0;
    logic [5:0] dtc_gain = 6'd26;
    logic [4:0] ratio;
    logic [1:0] quad;
    logic [2:0] pi_code;
    logic [5:0] dtc_code;

    int passed = 0;
    int failed = 0;
    int reported = 0;
    int acc_model = 0;

    frac_acc dut (
        .clk(clk),
        .rst_n(rst_n),
        .n_int(n_int),
        .frac(frac),
        .dtc_gain(dtc_gain),
        .ratio(ratio),
        .quad(quad),
        .pi_code(pi_code),
        .dtc_code(dtc_code)
    );

    // 250 MHz reference
    always #2 clk = ~clk;

    // Reference model of the codes
    function automatic int model_tap(int residue);
        int fine = residue % 2048;
        return (residue / 2048 + (fine != 0 ? 1 : 0) + 16) % 32;
    endfunction

    function automatic int model_dtc(int residue, int gain);
        int fine = residue % 2048;
        return fine != 0 ? (gain * (2048 - fine) + 1024) / 2048 : 0;
    endfunction

    // Compare every output with the model
    task automatic check(string label, int residue, int expected_ratio);
        int tap = model_tap(residue);
        int dtc = model_dtc(residue, dtc_gain);
        if (^{ratio, quad, pi_code, dtc_code} === 1'bx) begin
            failed++;
            if (reported++ < 20) $display("FAIL %s: unknown output ratio=%b quad=%b pi_code=%b dtc_code=%b",
                     label, ratio, quad, pi_code, dtc_code);
        end else if (ratio !== expected_ratio[4:0] || quad !== tap[4:3] ||
                     pi_code !== tap[2:0] || dtc_code !== dtc[5:0] || dtc > 63) begin
            failed++;
            if (reported++ < 20) $display("FAIL %s: r=0x%04h expected ratio=%0d tap=%0d dtc=%0d, got ratio=%0d tap=%0d dtc=%0d",
                     label, residue, expected_ratio, tap, dtc, ratio, {quad, pi_code}, dtc_code);
        end else begin
            passed++;
        end
    endtask

    // Apply reset between two rising edges, away from the launching edge
    task automatic reset_pulse();
        @(posedge clk);
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        acc_model = 0;
    endtask

    // Load one residue from reset and check its codes
    task automatic check_residue(int residue);
        reset_pulse();
        frac = residue[15:0];
        @(posedge clk);
        check($sformatf("residue 0x%04h", residue), residue, n_int);
    endtask

    // Run a channel against the model and count the carries
    task automatic run_channel(string label, int n, int f, int gain, int cycles,
                               output int carries);
        int sum;
        int carry;
        n_int = n[4:0];
        dtc_gain = gain[5:0];
        frac = f[15:0];
        reset_pulse();
        carries = 0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            sum = acc_model + f;
            carry = sum >> 16;
            acc_model = sum % 65536;
            carries += carry;
            check($sformatf("%s cycle %0d", label, cycle), acc_model, n + carry);
        end
        $display("%s: %0d cycles, %0d carries, %0d passed, %0d failed so far",
                 label, cycles, carries, passed, failed);
    endtask

    initial begin
        int carries;
        int boundary;

        // Check the outputs held in reset
        $display("reset: asserting rst_n at power-up for two reference cycles");
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        check("in reset", 0, 19);
        #0.5 rst_n = 1'b1;

        // Check every tap boundary and its neighbours
        $display("tap boundaries: r = k*2^11 - 1, k*2^11, k*2^11 + 1 for k = 0..31, taps offset by 16");
        dtc_gain = 6'd26;
        for (int k = 0; k < 32; k++) begin
            boundary = k * 2048;
            check_residue((boundary + 65535) % 65536);
            check_residue(boundary);
            check_residue(boundary + 1);
        end
        $display("tap boundaries: %0d passed, %0d failed so far", passed, failed);

        // Walk one tap a cycle through the residue's wrap and the tap's wrap
        run_channel("wrap, F = 0x0800", 19, 16'h0800, 26, 40, carries);
        if (carries != 1) begin
            failed++;
            $display("FAIL wrap: %0d carries in 40 cycles, expected 1", carries);
        end
        run_channel("wrap, F = 0x07ff", 19, 16'h07ff, 26, 40, carries);

        // Run the working channel N = 19.1875
        run_channel("N = 19.1875", 19, 16'h3000, 26, 64, carries);
        if (carries != 12) begin
            failed++;
            $display("FAIL N = 19.1875: %0d carries in 64 cycles, expected 12", carries);
        end else begin
            passed++;
        end

        // Run the channel that uses the DTC, N = 19.1875 + 2^-12
        run_channel("N = 19.1875 + 2^-12", 19, 16'h3010, 26, 64, carries);
        if (carries != 12) begin
            failed++;
            $display("FAIL N = 19.1875 + 2^-12: %0d carries in 64 cycles, expected 12", carries);
        end else begin
            passed++;
        end

        // Sweep every fine residue at the largest gain
        run_channel("fine sweep, G = 63", 19, 1, 63, 2049, carries);

        // Run the ends of the ratio range
        run_channel("N = 10 + 65535/2^16", 10, 16'hffff, 26, 32, carries);
        run_channel("N = 20", 20, 0, 26, 16, carries);

        // Assert reset asynchronously in the middle of a channel
        $display("reset: asserting rst_n between edges on N = 19.1875 + 2^-12");
        n_int = 5'd19;
        frac = 16'h3010;
        dtc_gain = 6'd26;
        repeat (5) @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1;
        // Codes must return to residue 0 at once, without waiting for an edge
        if ({quad, pi_code, dtc_code} !== {5'd16, 6'd0}) begin
            failed++;
            $display("FAIL asynchronous reset: quad=%b pi_code=%b dtc_code=%b",
                     quad, pi_code, dtc_code);
        end else begin
            passed++;
        end
        @(posedge clk);
        check("held in reset", 0, 19);
        #1 rst_n = 1'b1;
        acc_model = 0;
        @(posedge clk);
        check("first cycle after reset", 16'h3010, 19);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

    // Stop a hung run
    initial begin
        #100us;
        $display("FAIL timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

endmodule
