// Case counting for the testbenches

int passed = 0;
int failed = 0;

// Count one case and print it, with the detail on a failure
task automatic report(string label, logic condition, string detail);
    if (condition === 1'b1) begin
        passed++;
        $display("pass %s", label);
    end else begin
        failed++;
        $display("FAIL %s: %s", label, detail);
    end
endtask

// Print the summary line and stop
task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
endtask

// Stop a hung run as a failure
task automatic stop_after(realtime limit);
    #(limit);
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
endtask
