// Fractional accumulator and phase codes

`timescale 1ns / 1ps

module frac_acc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] n_int,
    input  logic [15:0] frac,
    input  logic [5:0] dtc_gain,
    output logic [4:0] ratio,
    output logic [1:0] quad,
    output logic [2:0] pi_code,
    output logic [5:0] dtc_code
);

    logic [15:0] acc;
    logic [16:0] sum;
    logic [15:0] residue;
    logic [10:0] fine;
    logic        fine_nonzero;
    logic [4:0]  tap;
    logic [11:0] rest;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] dtc_product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [5:0]  dtc_next;

    // Half a period of taps added to every code
    // With it the helper loop, which centres the mean divider edge on the
    // reference edge, hands over with the sampler near its null.
    localparam logic [4:0] TAP_OFFSET = 5'd16;

    // Next residue and carry
    assign sum     = {1'b0, acc} + {1'b0, frac};
    assign residue = sum[15:0];

    // Round the tap up so that the DTC only has to add delay
    assign fine         = residue[10:0];
    assign fine_nonzero = |fine;
    assign tap          = residue[15:11] + {4'b0, fine_nonzero} + TAP_OFFSET;

    // DTC delay for the rest of the interpolator step, rounded to the nearest code
    // Truncation would leave the code a whole LSB short just after each tap
    // step, where the calibration finds its pairs on channels whose fine
    // residue moves slowly, and G would settle a code high. The rounded
    // product is at most 63 * 2047 + 1024, so it fits in 17 bits and the
    // code never exceeds 63.
    assign rest        = 12'd2048 - {1'b0, fine};
    assign dtc_product = {11'b0, dtc_gain} * {5'b0, rest} + 17'd1024;
    assign dtc_next    = fine_nonzero ? dtc_product[16:11] : 6'd0;

    // Launch codes on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc      <= 16'd0;
            quad     <= TAP_OFFSET[4:3];
            pi_code  <= TAP_OFFSET[2:0];
            dtc_code <= 6'd0;
        end else begin
            acc      <= residue;
            quad     <= tap[4:3];
            pi_code  <= tap[2:0];
            dtc_code <= dtc_next;
        end
    end

    // Launch the ratio on the falling edge
    // The ratio has no reset of its own because its reset value is the n_int
    // input. The accumulator is held at zero in reset, so the carry is zero
    // and every falling edge loads n_int.
    always_ff @(negedge clk)
        ratio <= n_int + {4'b0, sum[16]};

endmodule
