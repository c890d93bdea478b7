// Duty loop top for ngspice co-simulation

`timescale 1ns / 1ps

module dcc_loop_cosim (
    input  logic [3:0] in,
    output logic [8:0] out
);

    logic       ref_clk;
    logic       rst_n;
    logic       enable;
    logic       sign;
    logic [6:0] code;
    logic       chop;
    logic       done;

    // Unpack the input vector
    // d_cosim maps its node lists from the most significant bit, so the
    // first input node of the instance is in[3] and the last one is ref.
    assign ref_clk = in[0];
    assign rst_n   = in[1];
    assign enable  = in[2];
    assign sign    = in[3];

    dcc_loop duty (
        .clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .sign(sign),
        .code(code),
        .chop(chop),
        .done(done)
    );

    // Pack the output vector
    assign out = {done, chop, code};

endmodule
