// Logic top for ngspice co-simulation

`timescale 1ns / 1ps

module pll_logic_cosim (
    input  logic [26:0] in,
    output logic [17:0] out
);

    // Reset code of the DTC gain, the typical-corner value at 4.8 GHz
    localparam logic [5:0] DTC_GAIN_RESET = 6'd14;

    logic       ref_clk;
    logic       rst_n;
    logic [4:0] n_int;
    logic [15:0] frac;
    logic [4:0] ratio;
    logic [3:0] skew;
    logic [4:0] div_ratio;
    logic [1:0] quad;
    logic [2:0] pi_code;
    logic [5:0] dtc_code;
    logic [4:0] launches;
    logic       skewing;
    logic       div_run;
    logic       div_rst;
    logic       chop;

    // Unpack the input vector
    // d_cosim maps its node lists from the most significant bit, so the
    // first input node of the instance is in[26] and the last one is ref.
    assign ref_clk = in[0];
    assign rst_n   = in[1];
    assign frac    = in[17:2];
    assign n_int   = in[22:18];
    assign skew    = in[26:23];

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

    // Count the ratios launched since reset
    // The ratio has no reset and is loaded only on falling edges, so the
    // divider is released on the rising edge after the first one. A reset
    // released between a rising and a falling edge would otherwise start
    // the divider on a stale ratio. The count resets to zero so that div_rst
    // is high from time zero even where a simulator sees no reset edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            launches <= 5'd0;
        else if (launches != 5'd31)
            launches <= launches + 5'd1;
    end

    // Release the divider on a rising reference edge
    // This is the one signal launched on the rising edge. The divider then
    // starts counting in step with a reference edge, and its first reload
    // falls half a cycle away from the falling edge that launches the ratio.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            div_run <= 1'b0;
        else
            div_run <= launches != 5'd0;
    end

    // Centre the divider edge by whole VCO periods
    // The divider's first count after its release is short, so its edges
    // lead the reference by a few VCO periods. The counts after it are
    // lengthened by one VCO period each until skew is taken up, so no ratio
    // moves by more than one. The divider reads each ratio at the end of the
    // count before the one it sets.
    assign skewing   = launches >= 5'd2 && launches <= {1'b0, skew} + 5'd1;
    assign div_ratio = skewing ? ratio + 5'd1 : ratio;

    assign div_rst = ~div_run;

    // Chop the sign comparator every reference cycle
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else
            chop <= ~chop;
    end

    // Pack the output vector
    assign out = {chop, div_rst, dtc_code, pi_code, quad, div_ratio};

endmodule
