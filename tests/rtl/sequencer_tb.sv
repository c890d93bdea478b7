// Self-checking testbench for sequencer

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int IDLE = 0, BIAS = 1, PRESET = 2, SEARCH = 3, FLL = 4, CENTRE = 5, RUN = 6, ALIGN = 7, HOLD = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       manual = 1'b0;
    logic       band_override = 1'b0;
    logic       escape = 1'b0;
    logic       div_late = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       search_done = 1'b0;
    logic       lost = 1'b0;
    logic       adjust_taken = 1'b0;
    logic [9:0] frac_high;
    logic       long_counts = 1'b0;
    logic [3:0] state;
    logic       bias_en;
    logic       preset_en;
    logic       fll_en;
    logic       fll_bypass;
    logic       loop_en;
    logic       running;
    logic       divider_run;
    logic       search_start;
    logic       band_up;
    logic       band_down;
    logic       shorten;
    logic       lengthen;

    // Divider edge model in ring periods: offset + drift*k less the residue
    // fraction r_k of the channel, centred, so div_late = edge > 0
    real offset = 0.0;
    real drift = 0.0;
    int  frac = 16'h3000;
    int  residue = 0;
    logic model_on = 1'b0;
    logic adjust_allowed = 1'b1;
    int  shifts_early = 0;
    int  shifts_late = 0;
    int  starts = 0;
    int  ups = 0;
    int  downs = 0;
    int  requests_early = 0;
    int  requests_late = 0;

    `include "report.svh"

    assign frac_high = 10'(frac >> 6);

    sequencer dut (.*);

    always #2 clk = ~clk;

    // Advance the divider model one reference cycle
    always @(posedge clk) begin
        real edge_position;
        if (search_start === 1'b1) starts++;
        if (band_up === 1'b1) ups++;
        if (band_down === 1'b1) downs++;
        if (shorten === 1'b1) requests_early++;
        if (lengthen === 1'b1) requests_late++;
        adjust_taken <= 1'b0;
        if (adjust_allowed && (shorten === 1'b1 || lengthen === 1'b1) && !adjust_taken) begin
            adjust_taken <= 1'b1;
            if (shorten) begin
                offset = offset - 1.0;
                shifts_early++;
            end else begin
                offset = offset + 1.0;
                shifts_late++;
            end
        end
        if (model_on) begin
            residue = (residue + frac) % 65536;
            offset = offset + drift;
            edge_position = offset + (frac == 0 ? 0.0 : 0.5 - residue / 65536.0);
            div_late <= edge_position > 0.0;
        end
    end

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("state=%0d bias=%b preset=%b fll=%b bypass=%b loop=%b run=%b",
                                          state, bias_en, preset_en, fll_en, fll_bypass, loop_en, divider_run));
    endtask

    // Count the cycles spent in one state
    task automatic time_state(int which, output int cycles);
        cycles = 0;
        while (state == which[3:0] && cycles < 10000) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    task automatic wait_state(int which, int limit, output int cycles);
        cycles = 0;
        while (state != which[3:0] && cycles < limit) begin
            @(posedge clk);
            #1 cycles++;
        end
    endtask

    task automatic restart_sequence();
        enable = 1'b0;
        model_on = 1'b0;
        @(posedge clk);
        #1 enable = 1'b1;
    endtask

    // Bring the sequence to the FLL, answering the search at once
    task automatic reach_fll();
        int cycles;
        restart_sequence();
        wait_state(SEARCH, 100, cycles);
        @(posedge clk);
        #1 search_done = 1'b1;
        wait_state(FLL, 10, cycles);
        search_done = 1'b0;
    endtask

    // Bring the sequence to the divider alignment
    task automatic reach_align();
        int cycles;
        restart_sequence();
        wait_state(SEARCH, 100, cycles);
        @(posedge clk);
        #1 search_done = 1'b1;
        wait_state(ALIGN, 10, cycles);
        search_done = 1'b0;
    endtask

    // Start the divider model in the FLL
    task automatic fll_model(real start, real per_cycle, int fraction);
        offset = start;
        drift = per_cycle;
        frac = fraction;
        residue = 0;
        model_on = 1'b1;
    endtask

    initial begin
        int cycles;

        $display("reset: asserting rst_n for two cycles");
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        check("reset: idle, every control off",
              state == IDLE && !bias_en && !preset_en && !fll_en && !loop_en && !divider_run);
        repeat (5) @(posedge clk);
        #1 check("enable clear: stays idle", state == IDLE && !bias_en);

        // Cold start: bias 25 cycles, preset 7, then the search
        enable = 1'b1;
        @(posedge clk);
        #1 check("enable: bias on, preset off", state == BIAS && bias_en && !preset_en);
        time_state(BIAS, cycles);
        check($sformatf("bias for %0d cycles (expected 25)", cycles), cycles == 25);
        check("preset on after the bias", state == PRESET && bias_en && preset_en && !divider_run);
        time_state(PRESET, cycles);
        check($sformatf("preset for %0d cycles (expected 7)", cycles), cycles == 7);
        check("search with the preset held", state == SEARCH && preset_en && !fll_en && !divider_run);
        repeat (20) @(posedge clk);
        #1 check("one search start", starts == 1 && state == SEARCH);
        search_done = 1'b1;
        @(posedge clk);
        #1 search_done = 1'b0;
        check("alignment after the search: divider running, preset held, FLL pump off",
              state == ALIGN && divider_run && preset_en && !fll_en && !loop_en);
        time_state(ALIGN, cycles);
        check($sformatf("alignment without escapes for %0d cycles (expected 3)", cycles), cycles == 3);
        check("FLL after the alignment: pump on, dead zone bypassed, divider running",
              state == FLL && fll_en && fll_bypass && !preset_en && divider_run && !loop_en);

        // Vctrl above its window steps the band up and presets again
        vctrl_high = 1'b1;
        @(posedge clk);
        #1 vctrl_high = 1'b0;
        @(posedge clk);
        #1 check("Vctrl high: one band step up", ups == 1 && downs == 0);
        check("Vctrl high: preset again, FLL pump off", state == PRESET && preset_en && !fll_en);
        time_state(PRESET, cycles);
        check($sformatf("preset after a band step for %0d cycles (expected 24 more)", cycles), cycles == 24);
        check("alignment again without a search", state == ALIGN && starts == 1);
        time_state(ALIGN, cycles);
        check("FLL after the alignment", state == FLL);
        vctrl_low = 1'b1;
        @(posedge clk);
        #1 vctrl_low = 1'b0;
        @(posedge clk);
        #1 check("Vctrl low: one band step down", ups == 1 && downs == 1 && state == PRESET);
        time_state(PRESET, cycles);
        time_state(ALIGN, cycles);

        // Escapes in the alignment lengthen one count every third cycle below N = 19
        reach_align();
        requests_late = 0;
        requests_early = 0;
        escape = 1'b1;
        repeat (10) @(posedge clk);
        #1 check($sformatf("alignment, escapes for 10 cycles: %0d lengthened, %0d shortened counts before the last (expected 3, 0)",
                           requests_late, requests_early), requests_late == 3 && requests_early == 0 && state == ALIGN);
        escape = 1'b0;
        time_state(ALIGN, cycles);
        check($sformatf("escapes stopped: FLL %0d cycles later (expected 3)", cycles), cycles == 3 && state == FLL);

        // From N = 19 they shorten one count every cycle
        long_counts = 1'b1;
        reach_align();
        requests_late = 0;
        requests_early = 0;
        escape = 1'b1;
        repeat (10) @(posedge clk);
        #1 check($sformatf("N from 19, escapes for 10 cycles: %0d shortened, %0d lengthened counts before the last (expected 9, 0)",
                           requests_early, requests_late), requests_early == 9 && requests_late == 0 && state == ALIGN);

        // Escapes that never stop end the alignment after 32 cycles
        time_state(ALIGN, cycles);
        check($sformatf("escapes throughout: FLL after %0d more cycles (expected 22)", cycles), cycles == 22 && state == FLL);
        escape = 1'b0;
        long_counts = 1'b0;
        shifts_early = 0;
        shifts_late = 0;
        reach_fll();

        // No drift on N = 19.1875: hand over after two windows of 32
        fll_model(0.0, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("no drift: hand-over after %0d cycles (expected 64)", cycles), cycles == 64);
        check("hand-over: FLL off, sampling loop on", !fll_en && !fll_bypass && loop_en && divider_run);

        // A drift of 0.5% is refused (R10)
        reach_fll();
        fll_model(0.0, 0.005 * 19.1875, 16'h3000);
        wait_state(CENTRE, 480, cycles);
        check("0.5% drift: no hand-over in 480 cycles", state == FLL);
        drift = 0.0;
        offset = 0.0;
        wait_state(CENTRE, 200, cycles);
        check($sformatf("drift removed: hand-over %0d cycles later", cycles), state == CENTRE && cycles <= 80);

        // A drift of 0.1% is refused, 0.01% is taken
        reach_fll();
        fll_model(0.0, 0.001 * 19.1875, 16'h3000);
        wait_state(CENTRE, 480, cycles);
        check("0.1% drift: no hand-over in 480 cycles", state == FLL);
        reach_fll();
        fll_model(-0.1, 0.0001 * 19.1875, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("0.01%% drift: hand-over after %0d cycles", cycles), state == CENTRE && cycles <= 80);

        // A still edge 0.3 period early leaves the helper pump's mean current
        // on the filter and is refused until it is centred
        reach_fll();
        fll_model(-0.3, 0.0, 16'h3000);
        wait_state(CENTRE, 480, cycles);
        check("still edge 0.3 period early: no hand-over in 480 cycles", state == FLL);
        offset = 0.0;
        wait_state(CENTRE, 200, cycles);
        check($sformatf("edge centred: hand-over %0d cycles later", cycles), state == CENTRE && cycles <= 80);

        // A still edge 0.15 period early gives 12 late edges in 32, taken
        // from N = 19 and refused below it
        reach_fll();
        long_counts = 1'b1;
        fll_model(-0.15, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("still edge 0.15 period early from N = 19: hand-over after %0d cycles (expected 64)", cycles),
              state == CENTRE && cycles == 64);
        reach_fll();
        long_counts = 1'b0;
        fll_model(-0.15, 0.0, 16'h3000);
        wait_state(CENTRE, 480, cycles);
        check("still edge 0.15 period early below N = 19: no hand-over in 480 cycles", state == FLL);

        // On N = 10.0625 a drift of 0.06% moves the late count by 6 and is
        // refused, 0.02% moves it by 2 and is taken
        reach_fll();
        fll_model(-0.5, 0.0006 * 10.0625, 16'h1000);
        wait_state(CENTRE, 480, cycles);
        check("N = 10.0625, 0.06% drift: no hand-over in 480 cycles", state == FLL);
        reach_fll();
        fll_model(-0.1, 0.0002 * 10.0625, 16'h1000);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("N = 10.0625, 0.02%% drift: hand-over after %0d cycles", cycles),
              state == CENTRE && cycles <= 80);

        // Near an integer a still edge on one side is taken after 320 cycles
        reach_fll();
        fll_model(0.3, 0.0, 16);
        wait_state(CENTRE, 480, cycles);
        check($sformatf("N = 10 + 2^-12, every edge late: hand-over after %0d cycles (expected 320)", cycles),
              state == CENTRE && cycles == 320);
        reach_fll();
        fll_model(-0.3, 0.0, 0);
        wait_state(CENTRE, 480, cycles);
        check($sformatf("integer channel, every edge early: hand-over after %0d cycles (expected 320)", cycles),
              state == CENTRE && cycles == 320);

        // Near an integer an edge that crosses the reference in cycle 307 at
        // 0.1% drift is refused until two windows lie on its late side
        reach_fll();
        fll_model(-3.5, 0.01, 16);
        wait_state(CENTRE, 480, cycles);
        check($sformatf("N = 10 + 2^-12, crossing in cycle 307: hand-over after %0d cycles (expected 384)", cycles),
              state == CENTRE && cycles == 384);

        // Edges all on one side are refused
        reach_fll();
        fll_model(0.7, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        check("every edge late: no hand-over", state == FLL);

        // An escape in either window is refused
        reach_fll();
        fll_model(0.0, 0.0, 16'h3000);
        for (int k = 0; k < 10; k++) begin
            repeat (15) @(posedge clk);
            #1 escape = 1'b1;
            @(posedge clk);
            #1 escape = 1'b0;
        end
        check("an escape every 16 cycles: no hand-over", state == FLL);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("escapes stopped: hand-over %0d cycles later (expected 64)", cycles), cycles == 64);

        // Centre the divider edge from 2.3 periods late: two shifts (R11)
        shifts_early = 0;
        offset = offset + 2.3;
        wait_state(RUN, 200, cycles);
        check($sformatf("2.3 periods late: %0d shifts earlier (expected 2)", shifts_early),
              shifts_early == 2 && shifts_late == 0 && state == RUN);
        check("RUN: sampling loop on, FLL off", loop_en && running && !fll_en && divider_run);

        // An integer channel 0.3 periods late steps once and never back
        reach_fll();
        fll_model(0.0, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        shifts_early = 0;
        shifts_late = 0;
        frac = 0;
        offset = 0.3;
        wait_state(RUN, 200, cycles);
        check($sformatf("integer channel 0.3 late: %0d early, %0d late shifts (expected 1, 0)",
                        shifts_early, shifts_late), shifts_early == 1 && shifts_late == 0 && state == RUN);

        // Centring stops after 8 shifts
        reach_fll();
        fll_model(0.0, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        shifts_early = 0;
        offset = -20.0;
        wait_state(RUN, 400, cycles);
        check($sformatf("20 periods early: %0d shifts later (expected 8)", shifts_late),
              shifts_late == 8 && state == RUN);

        // A shift that never fits is dropped after 16 cycles and ends centring
        reach_fll();
        fll_model(0.0, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        adjust_allowed = 1'b0;
        offset = 5.0;
        wait_state(RUN, 400, cycles);
        check($sformatf("shift refused: RUN after %0d cycles (expected 18 + 16 = 34)", cycles),
              state == RUN && cycles == 34);
        adjust_allowed = 1'b1;

        // Loss of lock relocks through the FLL
        lost = 1'b1;
        @(posedge clk);
        #1 lost = 1'b0;
        check("loss of lock: back to the FLL", state == FLL && fll_en && fll_bypass && !loop_en);

        // Clearing enable stops everything at once
        enable = 1'b0;
        @(posedge clk);
        #1 check("enable cleared: idle, every control off",
                 state == IDLE && !bias_en && !fll_en && !loop_en && !divider_run && !preset_en);

        // Band override skips the search and the band steps
        band_override = 1'b1;
        starts = 0;
        ups = 0;
        restart_sequence();
        wait_state(FLL, 100, cycles);
        check($sformatf("band override: FLL after %0d cycles without a search (expected 36)", cycles),
              state == FLL && starts == 0 && cycles == 36);
        vctrl_high = 1'b1;
        repeat (3) @(posedge clk);
        #1 vctrl_high = 1'b0;
        check("band override: Vctrl high ignored", state == FLL && ups == 0);
        band_override = 1'b0;

        // Manual start: HOLD straight from IDLE with the pumps off
        enable = 1'b0;
        @(posedge clk);
        #1 enable = 1'b1;
        manual = 1'b1;
        starts = 0;
        ups = 0;
        downs = 0;
        requests_early = 0;
        requests_late = 0;
        @(posedge clk);
        #1 check("manual: HOLD one edge after the enable",
                 state == HOLD && bias_en && !preset_en && !fll_en && !fll_bypass && !loop_en && !running && divider_run);
        escape = 1'b1;
        vctrl_high = 1'b1;
        lost = 1'b1;
        repeat (100) @(posedge clk);
        #1 escape = 1'b0;
        vctrl_high = 1'b0;
        lost = 1'b0;
        check("manual: HOLD kept for 100 cycles through escapes, Vctrl high and losses",
              state == HOLD && bias_en && !preset_en && !fll_en && !loop_en && !running && divider_run);
        check("manual: no search, band step or divider shift in HOLD",
              starts == 0 && ups == 0 && downs == 0 && requests_early == 0 && requests_late == 0);

        // Clearing manual hands the loop to the sampler at the next edge
        manual = 1'b0;
        @(posedge clk);
        #1 check("manual cleared: RUN at the next edge, sampling loop on",
                 state == RUN && bias_en && !preset_en && !fll_en && !fll_bypass && loop_en && running && divider_run);
        repeat (50) @(posedge clk);
        #1 check("manual start: RUN kept", state == RUN && loop_en && running);
        lost = 1'b1;
        @(posedge clk);
        #1 lost = 1'b0;
        check("manual start: loss of lock goes to the FLL", state == FLL && fll_en && fll_bypass && !loop_en);

        // Clearing enable in HOLD returns to IDLE
        enable = 1'b0;
        manual = 1'b1;
        @(posedge clk);
        #1 enable = 1'b1;
        @(posedge clk);
        #1 check("manual again: HOLD", state == HOLD);
        enable = 1'b0;
        @(posedge clk);
        #1 check("enable cleared in HOLD: IDLE, every control off",
                 state == IDLE && !bias_en && !preset_en && !fll_en && !loop_en && !running && !divider_run);
        repeat (3) @(posedge clk);
        #1 check("manual without enable: IDLE kept", state == IDLE);
        manual = 1'b0;

        // manual is ignored outside IDLE and HOLD
        starts = 0;
        restart_sequence();
        @(posedge clk);
        #1 manual = 1'b1;
        check("manual set in BIAS: BIAS kept", state == BIAS);
        time_state(BIAS, cycles);
        check($sformatf("manual set in BIAS: bias for %0d cycles (expected 25)", cycles), cycles == 25 && state == PRESET);
        time_state(PRESET, cycles);
        check($sformatf("manual set: preset for %0d cycles (expected 7), then the search", cycles),
              cycles == 7 && state == SEARCH);
        repeat (5) @(posedge clk);
        #1 check("manual set: one search start", starts == 1 && state == SEARCH);
        search_done = 1'b1;
        @(posedge clk);
        #1 search_done = 1'b0;
        check("manual set: alignment after the search", state == ALIGN);
        time_state(ALIGN, cycles);
        check("manual set: FLL after the alignment", state == FLL);
        fll_model(0.0, 0.0, 16'h3000);
        wait_state(CENTRE, 200, cycles);
        check($sformatf("manual set: hand-over after %0d cycles (expected 64)", cycles), state == CENTRE && cycles == 64);
        wait_state(RUN, 200, cycles);
        check("manual set: RUN reached through centring", state == RUN);
        repeat (20) @(posedge clk);
        #1 check("manual set in RUN: RUN kept", state == RUN && loop_en && running);
        manual = 1'b0;
        repeat (3) @(posedge clk);
        #1 check("manual cleared in RUN: RUN kept", state == RUN && loop_en && running);
        enable = 1'b0;
        model_on = 1'b0;
        @(posedge clk);
        #1 check("enable cleared: IDLE", state == IDLE);

        finish();
    end

    initial stop_after(1ms);

endmodule
