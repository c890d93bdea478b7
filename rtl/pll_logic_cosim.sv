// Logic top for ngspice co-simulation

`timescale 1ns / 1ps

module pll_logic_cosim (
    input  logic [28:0] in,
    output logic [19:0] out
);

    // Reset code of the DTC gain, the typical-corner value at 4.8 GHz
    localparam logic [5:0] DTC_GAIN_RESET = 6'd14;

    logic       ref_clk;
    logic       rst_n;
    logic [4:0] n_int;
    logic [5:0] band;
    logic [15:0] frac;
    logic [4:0] ratio;
    logic [1:0] quad;
    logic [2:0] pi_code;
    logic [5:0] dtc_code;
    logic       div_run;
    logic       div_rst;
    logic [1:0] pi_load;
    logic       chop;

    // Unpack the input vector
    // d_cosim maps its node lists from the most significant bit, so the
    // first input node of the instance is in[28] and the last one is ref.
    assign ref_clk = in[0];
    assign rst_n   = in[1];
    assign frac    = in[17:2];
    assign n_int   = in[22:18];
    assign band    = in[28:23];

    frac_acc accumulator (
        .clk(ref_clk),
        .rst_n(rst_n),
        .n_int(n_int),
        .frac(frac),
        .dtc_gain(DTC_GAIN_RESET),
        .ratio(ratio),
        .quad(quad),
        .pi_code(pi_code),
        .dtc_code(dtc_code)
    );

    // Release the divider on a rising reference edge
    // This is the one signal launched on the rising edge. The divider then
    // starts counting in step with a reference edge, and its first reload
    // falls half a cycle away from the falling edge that launches the ratio.
    // The flop resets to zero so that div_rst is high from time zero even
    // where a simulator sees no reset edge at start-up.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            div_run <= 1'b0;
        else
            div_run <= 1'b1;
    end

    assign div_rst = ~div_run;

    // Interpolator load code from the band
    // A lower band holds more ring capacitance, which the ring needs at a
    // lower frequency or on faster devices, and the interpolator's integrating
    // load must follow it to keep its steps at a 32nd of the period.
    always_ff @(negedge ref_clk)
        pi_load <= band >= 6'd49 ? 2'd0 :
                   band >= 6'd36 ? 2'd1 :
                   band >= 6'd23 ? 2'd2 : 2'd3;

    // Chop the sign comparator every reference cycle
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else
            chop <= ~chop;
    end

    // Pack the output vector
    assign out = {chop, pi_load, div_rst, dtc_code, pi_code, quad, ratio};

endmodule
