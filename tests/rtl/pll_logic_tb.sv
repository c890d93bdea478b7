// Self-checking testbench for the logic top

`timescale 1ns / 1ps

module pll_logic_tb;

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

    // Ring of 2.403 + 0.1*band GHz
    real base = 2.403;
    real slope = 0.1;
    logic escape_burst = 1'b0;
    int  search_ratio_errors = 0;

    `include "report.svh"

    pll_logic dut (.*);

    always #2 ref_clk = ~ref_clk;

    // Divider output at the logic's ratio while released
    always begin
        real period;
        wait (div_rst == 1'b0);
        period = ratio / (base + slope * band);
        #(period / 2);
        if (div_rst == 1'b0) div_clk = 1'b1;
        #(period / 2);
        div_clk = 1'b0;
    end

    // The search must count at ratio 10
    always @(posedge ref_clk)
        if (!div_rst && bus_rdata_state() == 4'd3 && ratio !== 5'd10)
            search_ratio_errors++;

    function automatic logic [3:0] bus_rdata_state();
        return dut.state;
    endfunction

    // PFD sign alternating every cycle, as a divider centred on the reference
    always @(negedge ref_clk) begin
        #0.5 div_late = !div_late;
        escape = escape_burst;
    end

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("state=%0d band=%0d locked=%b ratio=%0d div_rst=%b",
                                          dut.state, band, locked, ratio, div_rst));
    endtask

    task automatic write(logic [3:0] address, logic [15:0] data);
        @(negedge ref_clk);
        bus_addr = address;
        bus_wdata = data;
        bus_we = 1'b1;
        @(posedge ref_clk);
        #1 bus_we = 1'b0;
    endtask

    task automatic read(logic [3:0] address, output logic [15:0] value);
        bus_addr = address;
        #0.1 value = bus_rdata;
    endtask

    // Shift the divider by k VCO periods and check the ratios launched
    // A shift is due on each count whose ratio stays within 10 to 20 while
    // shifts wait, and the count waits otherwise.
    task automatic shift_case(string label, int k, logic earlier, int launches);
        int remaining = k;
        int waited = 0;
        int wrong = 0;
        int moved = 0;
        int channel;
        int expected;
        string launched = "";
        string direction = earlier ? "earlier" : "later";
        logic [15:0] value;
        write(4'h9, {11'd0, earlier, k[3:0]});
        for (int c = 0; c < launches; c++) begin
            @(negedge ref_clk);
            #0.5 channel = dut.ratio_channel;
            expected = channel;
            if (remaining > 0 && (earlier ? channel > 10 : channel < 20)) begin
                expected = earlier ? channel - 1 : channel + 1;
                remaining--;
            end else if (remaining > 0) begin
                waited++;
            end
            if (ratio !== expected[4:0]) wrong++;
            moved += int'(ratio) - channel;
            launched = $sformatf("%s %0d", launched, ratio);
        end
        $display("%s: ratios launched%s", label, launched);
        read(4'h9, value);
        check($sformatf("%s: %0d %s, moved by %0d periods, %0d launches waited, %0d wrong", label, k,
                        direction, moved, waited, wrong),
              moved == (earlier ? -k + remaining : k - remaining) && wrong == 0 &&
              value == {11'd0, earlier, 4'(remaining)});
    endtask

    task automatic wait_state(int which, int limit, output int cycles);
        logic [15:0] status;
        cycles = 0;
        read(4'h6, status);
        while (status[11:8] != which[3:0] && cycles < limit) begin
            @(posedge ref_clk);
            #1 cycles++;
            read(4'h6, status);
        end
    endtask

    initial begin
        logic [15:0] value;
        int cycles;
        int toggles;
        logic last_chop;

        $display("reset: asserting rst_n for four cycles with every input driven");
        #0.1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #1;
        check("after reset: divider held, nothing enabled",
              div_rst && !bias_en && !preset_en && !fll_en && !loop_en && !locked && !cal_fail && !chop);
        check("after reset: ratio 19 on N = 19.1875", ratio == 5'd19);
        read(4'h1, value);
        check("FCW_INT reads 19", value == 16'd19);
        read(4'h0, value);
        check("FCW_FRAC reads 0x3000", value == 16'h3000);
        read(4'h4, value);
        check("DTC_GAIN reads the reset G of 14", value == 16'd14);
        repeat (20) @(posedge ref_clk);
        #1 check("CTRL = 0: still idle", dut.state == 4'd0 && !bias_en);

        // Cold start on N = 19.1875
        write(4'h2, 16'h0001);
        @(posedge ref_clk);
        #1 check("enable: bias on", bias_en);
        wait_state(3, 100, cycles);
        check("search reached", dut.state == 4'd3 && preset_en);
        wait_state(7, 300, cycles);
        // One cycle to start the search, 216 of steps, one to see it done
        check($sformatf("search done in %0d cycles (expected 218)", cycles), cycles == 218);
        check("alignment: divider released with the preset held, FLL pump off", preset_en && !fll_en);
        wait_state(4, 40, cycles);
        check($sformatf("alignment without escapes for %0d cycles (expected 3)", cycles), cycles == 3);
        check("search counted at ratio 10", search_ratio_errors == 0);
        read(4'h6, value);
        check("STATUS band_done", value[1] == 1'b1);
        check($sformatf("band %0d (expected 24 for 4.797 GHz)", band), band == 6'd24);
        read(4'h3, value);
        check("BAND reads the band in use", value == 16'd24);
        check("FLL: pump on, bypass on, divider released", fll_en && fll_bypass && !preset_en);
        @(posedge ref_clk);
        #1 check("FLL: divider released on N", !div_rst && (ratio == 5'd19 || ratio == 5'd20));

        // Hand-over, centring and lock with the PFD sign alternating
        wait_state(6, 200, cycles);
        check($sformatf("sampling loop running %0d cycles later", cycles), dut.state == 4'd6 && loop_en && !fll_en);
        last_chop = chop;
        toggles = 0;
        for (int k = 0; k < 64; k++) begin
            @(posedge ref_clk);
            #1 if (chop != last_chop) toggles++;
            last_chop = chop;
        end
        check($sformatf("chop toggled %0d times in 64 cycles (expected 64)", toggles), toggles == 64);
        check("locked after 64 clean cycles", locked);
        read(4'h6, value);
        check("STATUS locked, state 6", value[0] == 1'b1 && value[11:8] == 4'd6);

        // Refused channel word keeps the lock
        write(4'h1, 16'd25);
        read(4'h6, value);
        check("N = 25 refused: fcw_error set, lock kept", value[4] == 1'b1 && locked && ratio != 5'd25);
        write(4'h6, 16'h0010);
        read(4'h6, value);
        check("fcw_error cleared", value[4] == 1'b0);

        // Gain override
        write(4'h4, 16'd40);
        write(4'h2, 16'h0009);
        read(4'h4, value);
        check("gain override: DTC_GAIN reads 40", value == 16'd40);
        write(4'h2, 16'h0001);
        read(4'h4, value);
        check("override cleared: DTC_GAIN reads 14", value == 16'd14);

        // Four escapes lose the lock and relock through the FLL
        @(negedge ref_clk);
        escape_burst = 1'b1;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        escape_burst = 1'b0;
        repeat (2) @(posedge ref_clk);
        #1 read(4'h7, value);
        check("loss counted", value == 16'd1 && !locked);
        check("relock through the FLL", dut.state == 4'd4 && fll_en);
        wait_state(6, 200, cycles);
        repeat (66) @(posedge ref_clk);
        #1 check("locked again", locked);
        write(4'h7, 16'd0);
        read(4'h7, value);
        check("LOSS_COUNT cleared by a write", value == 16'd0);

        // Clearing enable stops everything
        // The sequencer and then the lock detector each take a cycle
        write(4'h2, 16'h0000);
        repeat (2) @(posedge ref_clk);
        #1 check("disabled two cycles later: idle and unlocked", !bias_en && !loop_en && !locked && div_rst);

        // Manual start on the written band
        write(4'h3, 16'd30);
        write(4'h2, 16'h0015);
        @(posedge ref_clk);
        #1 check("manual start: HOLD with the bias on and both pumps off",
                 state == 4'd8 && bias_en && !preset_en && !fll_en && !fll_bypass && !loop_en && !chop);
        check("manual start: band 30 from BAND", band == 6'd30);
        read(4'h6, value);
        check("manual start: STATUS shows state 8", value[11:8] == 4'd8);
        @(posedge ref_clk);
        #1 check("manual start: divider released a cycle later", !div_rst);
        repeat (10) @(posedge ref_clk);

        // Host shifts of the divider in HOLD on N = 19.1875
        shift_case("HOLD, N = 19.1875", 4, 1'b0, 12);
        shift_case("HOLD, N = 19.1875", 15, 1'b0, 24);
        shift_case("HOLD, N = 19.1875", 6, 1'b1, 12);
        shift_case("HOLD, N = 19.1875", 15, 1'b1, 20);
        check("HOLD kept through the shifts", state == 4'd8 && !loop_en && !fll_en);

        // On N = 10 no count can be shortened, so the shifts wait
        write(4'h0, 16'h0000);
        write(4'h1, 16'd10);
        repeat (2) @(posedge ref_clk);
        shift_case("HOLD, N = 10", 2, 1'b1, 20);
        write(4'h9, 16'h0000);
        read(4'h9, value);
        check("waiting shifts cancelled by a write of 0", value == 16'd0);
        shift_case("HOLD, N = 10", 3, 1'b0, 8);

        // Clearing manual hands over to the sampling loop
        write(4'h0, 16'h3000);
        write(4'h1, 16'd19);
        write(4'h2, 16'h0005);
        @(posedge ref_clk);
        #1 check("manual cleared: RUN with the sampling loop on", state == 4'd6 && loop_en && !fll_en && !preset_en);
        shift_case("RUN, N = 19.1875", 3, 1'b1, 8);
        shift_case("RUN, N = 19.1875", 2, 1'b0, 8);
        repeat (70) @(posedge ref_clk);
        #1 check("manual start: locked after 64 clean cycles in RUN", locked && state == 4'd6);

        // Shifts wait outside HOLD and RUN
        write(4'h2, 16'h0004);
        repeat (2) @(posedge ref_clk);
        write(4'h9, 16'd3);
        for (int c = 0; c < 10; c++) begin
            @(negedge ref_clk);
            #0.5 if (ratio !== dut.ratio_channel) toggles = -1;
        end
        read(4'h9, value);
        check("IDLE: no shift taken in 10 cycles", value == 16'd3 && toggles != -1);
        write(4'h9, 16'h0000);

        finish();
    end

    initial stop_after(1ms);

endmodule
