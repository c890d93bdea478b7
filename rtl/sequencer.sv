// Start-up and relock sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       band_override,
    input  logic       escape,
    input  logic       div_late,
    input  logic       vctrl_low,
    input  logic       vctrl_high,
    input  logic       search_done,
    input  logic       lost,
    input  logic       adjust_taken,
    input  logic [9:0] frac_high,
    input  logic       long_counts,
    output logic [3:0] state,
    output logic       bias_en,
    output logic       preset_en,
    output logic       fll_en,
    output logic       fll_bypass,
    output logic       loop_en,
    output logic       running,
    output logic       divider_run,
    output logic       search_start,
    output logic       band_up,
    output logic       band_down,
    output logic       shorten,
    output logic       lengthen
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] PRESET = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] FLL    = 4'd4;
    localparam logic [3:0] CENTRE = 4'd5;
    localparam logic [3:0] RUN    = 4'd6;
    localparam logic [3:0] ALIGN  = 4'd7;
    localparam logic [3:0] HOLD   = 4'd8;

    // Bias start-up, 0.1 us
    localparam int BIAS_CYCLES = 25;

    // Preset before the search, the 7 cycles that the search's 0.9 us leaves
    // beside its six steps and its two cycles of start and finish. Vctrl
    // follows the preset within a few ns, and the zero node finishes settling
    // while the search holds the preset.
    localparam int PRESET_CYCLES = 7;

    // Preset after a band step, while the filter's zero node settles (100 ns)
    localparam int RESET_CYCLES = 25;

    // Drift windows of 32 cycles, judged every 16 cycles
    // A window holds two whole patterns of every channel whose fraction is a
    // multiple of 2^-4, so each residue counts equally. The fractional wander
    // spreads the divider edge over one VCO period, so a drift eps moves the
    // late count by N*32*32*eps between two windows, 10.2 counts at 0.1% on
    // N = 10. A change of at most 4, with one count of quantisation, holds
    // eps below 0.049% at N = 10 and 0.024% at N = 20.
    localparam int HALF_CYCLES = 16;
    localparam int WINDOW_CYCLES = 2 * HALF_CYCLES;
    localparam int DRIFT_COUNTS = 4;

    // Late count of the last window within 2 of 16 before a hand-over, 4 from N = 19
    // While the helper loop still settles, its mean pulse holds Vctrl away
    // from the filter's zero node by R1 times the mean current, and Vctrl
    // falls to the zero node once the pump stops. The late fraction is 1/2
    // plus the mean edge offset over one VCO period of T_ref/N, so the step
    // is K'*R1*I*(count - 16)/(32*N): about 0.03% at N = 10 with 2 counts and
    // at N = 19 with 4.
    localparam int BALANCE_COUNTS = 2;

    // Helper loop settling before a still edge is trusted, 1.28 us
    // Where the fraction is within 2^-10 of an integer the edge wanders by
    // less than 1/32 period in a window and straddles the reference only by
    // jitter, so the late count says where the edge is, not how it moves. With
    // the band-weighted helper pump the FLL brings the drift inside 0.05% about
    // 290 cycles after its start at ss on N = 10 + 2^-12, the slowest case, and
    // after 320 cycles two windows on the same side, or two that both
    // straddle, are taken as settled.
    localparam int SETTLE_CYCLES = 320;

    // Divider alignment before the FLL, at most 32 cycles
    // The PFD is not cleared while the divider is held, so it waits in its UP
    // state and pairs every divider edge with the reference edge before it.
    // The first count ends just before a reference edge, so a fast ring reads
    // almost a whole period late and the bypassed FLL pumps the wrong way
    // until the edge has slipped back. The sequencer therefore releases the
    // divider with Vctrl still at its preset and the FLL pump off, and moves
    // the edge by one ring period while an escape shows it far from the
    // reference edge. Lengthened counts take a late edge over the next
    // reference edge within a few shifts. They wait out the 3 cycles that a
    // shift takes to reach the escape flag, because at N = 10 two shifts in
    // flight carry the edge out of the window again. Where counts of 19 and
    // 20 leave no room (N from 19), shortened counts bring the edge back
    // inside the window, one a cycle, and the two in flight stay inside it.
    localparam int ALIGN_CYCLES = 32;
    localparam int ALIGN_QUIET = 2;
    localparam int ALIGN_SKIP = 2;

    // Centring windows of 16 cycles skip the 2 cycles that a divider shift
    // takes to reach the PFD sign, and stop after 8 shifts, the short first
    // count at ss
    localparam int CENTRE_CYCLES = 16;
    localparam int CENTRE_SKIP = 2;
    localparam int CENTRE_SHIFTS = 8;

    logic [3:0] state_next;
    logic [4:0] timer;
    logic       band_decided;
    logic       window_end;
    logic [4:0] late_count;
    logic [4:0] late_total;
    logic [4:0] late_half1;
    logic [4:0] late_half2;
    logic [4:0] late_half3;
    logic [5:0] late_window;
    logic [5:0] late_before;
    logic [1:0] halves;
    logic [8:0] fll_cycles;
    logic       settled;
    logic       wander_low;
    logic       straddle;
    logic       straddle_before;
    logic [5:0] balance;
    logic       balanced;
    logic       dither_still;
    logic       edge_still;
    logic       escape_seen;
    logic [2:0] escape_halves;
    logic [5:0] late_change;
    logic       drift_small;
    logic       pending;
    logic [3:0] shifts;
    logic       shifted_early;
    logic       shifted_late;
    logic       shift_early;
    logic       shift_late;
    logic       vctrl_out;
    logic [1:0] quiet;
    logic [1:0] skip;
    logic       aligned;

    // Late counts of this window and the one before, this cycle included
    assign late_total      = late_count + {4'd0, div_late};
    assign late_window     = {1'b0, late_total} + {1'b0, late_half1};
    assign late_before     = {1'b0, late_half2} + {1'b0, late_half3};
    assign late_change     = late_window > late_before ? late_window - late_before : late_before - late_window;
    assign straddle        = late_window != 6'd0 && late_window != 6'(WINDOW_CYCLES);
    assign straddle_before = late_before != 6'd0 && late_before != 6'(WINDOW_CYCLES);

    // Judge the drift from the change of the late count while the edge
    // straddles about its centre, or after the settling time from a still
    // edge on a channel near an integer
    assign wander_low   = frac_high == 10'd0 || frac_high == 10'h3ff;
    assign settled      = fll_cycles >= 9'(SETTLE_CYCLES - 1);
    assign balance      = long_counts ? 6'(2 * BALANCE_COUNTS) : 6'(BALANCE_COUNTS);
    assign balanced     = late_window + balance >= 6'(HALF_CYCLES) && late_window <= 6'(HALF_CYCLES) + balance;
    assign dither_still = straddle && straddle_before && late_change <= 6'(DRIFT_COUNTS) && balanced;
    assign edge_still   = settled && wander_low &&
                          (straddle ? straddle_before : late_window == late_before);
    assign drift_small  = halves == 2'd3 && !escape_seen && !escape && escape_halves == 3'd0 &&
                          (dither_still || edge_still);
    assign vctrl_out   = !band_override && (vctrl_low || vctrl_high);

    // Aligned once the edge has stayed inside the escape window for two cycles
    assign aligned = (quiet == 2'(ALIGN_QUIET) && !escape && skip == 2'd0) || timer == 5'(ALIGN_CYCLES - 1);

    assign window_end = state == CENTRE ? timer == 5'(CENTRE_SKIP + CENTRE_CYCLES - 1)
                                        : timer == 5'(HALF_CYCLES - 1);

    // Shift the divider edge by one ring period toward the reference edge
    // while every edge of the window lies on one side, and never back
    assign shift_early = !pending && window_end && late_total == 5'(CENTRE_CYCLES) &&
                         !shifted_late && shifts != 4'(CENTRE_SHIFTS);
    assign shift_late  = !pending && window_end && late_total == 5'd0 &&
                         !shifted_early && shifts != 4'(CENTRE_SHIFTS);

    always_comb begin
        state_next = state;
        case (state)
            IDLE:   state_next = manual ? HOLD : BIAS;
            HOLD:   if (!manual) state_next = RUN;
            BIAS:   if (timer == 5'(BIAS_CYCLES - 1)) state_next = PRESET;
            PRESET: begin
                if (band_decided ? timer == 5'(RESET_CYCLES - 1) : timer == 5'(PRESET_CYCLES - 1))
                    state_next = band_decided || band_override ? ALIGN : SEARCH;
            end
            SEARCH: if (!search_start && search_done) state_next = ALIGN;
            ALIGN:  if (aligned) state_next = FLL;
            FLL: begin
                if (vctrl_out)
                    state_next = PRESET;
                else if (window_end && drift_small)
                    state_next = CENTRE;
            end
            CENTRE: begin
                if (!pending && window_end && !shift_early && !shift_late)
                    state_next = RUN;
                else if (pending && !adjust_taken && timer == 5'(CENTRE_CYCLES - 1))
                    state_next = RUN;
            end
            RUN:    if (lost) state_next = FLL;
            default: state_next = IDLE;
        endcase
        if (!enable)
            state_next = IDLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= 5'd0;
            band_decided  <= 1'b0;
            late_count    <= 5'd0;
            late_half1    <= 5'd0;
            late_half2    <= 5'd0;
            late_half3    <= 5'd0;
            halves        <= 2'd0;
            fll_cycles    <= 9'd0;
            escape_seen   <= 1'b0;
            escape_halves <= 3'd0;
            pending       <= 1'b0;
            shifts        <= 4'd0;
            shifted_early <= 1'b0;
            shifted_late  <= 1'b0;
            quiet         <= 2'd0;
            skip          <= 2'd0;
            bias_en       <= 1'b0;
            preset_en     <= 1'b0;
            fll_en        <= 1'b0;
            fll_bypass    <= 1'b0;
            loop_en       <= 1'b0;
            running       <= 1'b0;
            divider_run   <= 1'b0;
            search_start  <= 1'b0;
            band_up       <= 1'b0;
            band_down     <= 1'b0;
            shorten       <= 1'b0;
            lengthen      <= 1'b0;
        end else begin
            state <= state_next;

            // Launch the controls of the next state
            bias_en      <= state_next != IDLE;
            preset_en    <= state_next == PRESET || state_next == SEARCH || state_next == ALIGN;
            fll_en       <= state_next == FLL;
            fll_bypass   <= state_next == FLL;
            loop_en      <= state_next == CENTRE || state_next == RUN;
            running      <= state_next == RUN;
            divider_run  <= state_next == ALIGN || state_next == FLL || state_next == CENTRE || state_next == RUN ||
                            state_next == HOLD;
            search_start <= state == PRESET && state_next == SEARCH;
            band_up      <= state == FLL && state_next == PRESET && vctrl_high;
            band_down    <= state == FLL && state_next == PRESET && !vctrl_high;

            // Remember whether the band is settled since the last enable
            if (state_next == IDLE)
                band_decided <= 1'b0;
            else if (state_next == FLL)
                band_decided <= 1'b1;

            // Restart the timer and the windows on every change of state
            if (state_next != state) begin
                timer         <= 5'd0;
                late_count    <= 5'd0;
                fll_cycles    <= 9'd0;
                escape_seen   <= 1'b0;
                halves        <= 2'd0;
                pending       <= 1'b0;
                shifts        <= 4'd0;
                shifted_early <= 1'b0;
                shifted_late  <= 1'b0;
                quiet         <= 2'd0;
                skip          <= 2'd0;
                shorten       <= 1'b0;
                lengthen      <= 1'b0;
            end else if (state == ALIGN) begin
                // Shift one ring period while an escape shows the edge far off
                timer    <= timer + 5'd1;
                quiet    <= escape ? 2'd0 : quiet + {1'b0, quiet != 2'(ALIGN_QUIET)};
                shorten  <= escape && long_counts;
                lengthen <= escape && !long_counts && skip == 2'd0;
                if (escape && !long_counts && skip == 2'd0)
                    skip <= 2'(ALIGN_SKIP);
                else if (skip != 2'd0)
                    skip <= skip - 2'd1;
            end else if (state == FLL) begin
                if (!settled)
                    fll_cycles <= fll_cycles + 9'd1;

                // Keep the late counts and escapes of the last three halves
                if (window_end) begin
                    timer         <= 5'd0;
                    late_count    <= 5'd0;
                    escape_seen   <= 1'b0;
                    late_half1    <= late_total;
                    late_half2    <= late_half1;
                    late_half3    <= late_half2;
                    escape_halves <= {escape_halves[1:0], escape_seen || escape};
                    if (halves != 2'd3)
                        halves <= halves + 2'd1;
                end else begin
                    timer       <= timer + 5'd1;
                    late_count  <= late_total;
                    escape_seen <= escape_seen || escape;
                end
            end else if (state == CENTRE) begin
                if (pending) begin
                    // Hold the shift until a ratio in range has carried it
                    // The divider has no ratio below 10 or above 20, so a
                    // shift that does not fit within 16 cycles is dropped and
                    // centring ends, because the next window would ask for it
                    // again (N = 10 + 2^-12 carries once in 4096 cycles).
                    if (adjust_taken || timer == 5'(CENTRE_CYCLES - 1)) begin
                        pending  <= 1'b0;
                        shorten  <= 1'b0;
                        lengthen <= 1'b0;
                        timer    <= 5'd0;
                    end else begin
                        timer <= timer + 5'd1;
                    end
                end else if (window_end) begin
                    timer      <= 5'd0;
                    late_count <= 5'd0;
                    if (shift_early || shift_late) begin
                        pending       <= 1'b1;
                        shorten       <= shift_early;
                        lengthen      <= shift_late;
                        shifts        <= shifts + 4'd1;
                        shifted_early <= shifted_early || shift_early;
                        shifted_late  <= shifted_late || shift_late;
                    end
                end else begin
                    timer <= timer + 5'd1;
                    if (timer >= 5'(CENTRE_SKIP))
                        late_count <= late_total;
                end
            end else if (timer != 5'd31) begin
                timer <= timer + 5'd1;
            end
        end
    end

endmodule
