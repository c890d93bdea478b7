// Logic top for ngspice co-simulation

`timescale 1ns / 1ps

module pll_logic_cosim (
    input  logic [29:0] in,
    output logic [42:0] out
);

    // The bus is written only, so its read data goes nowhere
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] bus_rdata;
    /* verilator lint_on UNUSEDSIGNAL */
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

    // Wire the vectors to the whole logic
    // d_cosim takes one vector each way, because Verilator reorders scalar ports.
    pll_logic core (
        .ref_clk(in[0]),
        .rst_n(in[1]),
        .div_clk(in[2]),
        .sign(in[3]),
        .escape(in[4]),
        .div_late(in[5]),
        .vctrl_low(in[6]),
        .vctrl_high(in[7]),
        .duty_sign(in[8]),
        .bus_we(in[9]),
        .bus_addr(in[13:10]),
        .bus_wdata(in[29:14]),
        .bus_rdata(bus_rdata),
        .ratio(ratio),
        .quad(quad),
        .pi_code(pi_code),
        .dtc_code(dtc_code),
        .div_rst(div_rst),
        .chop(chop),
        .band(band),
        .bias_en(bias_en),
        .preset_en(preset_en),
        .fll_en(fll_en),
        .fll_bypass(fll_bypass),
        .loop_en(loop_en),
        .locked(locked),
        .cal_fail(cal_fail),
        .dcc_code(dcc_code),
        .duty_chop(duty_chop),
        .state(state)
    );

    assign out = {state, duty_chop, dcc_code, cal_fail, locked, loop_en, fll_bypass, fll_en, preset_en,
                  bias_en, band, chop, div_rst, dtc_code, pi_code, quad, ratio};

endmodule
