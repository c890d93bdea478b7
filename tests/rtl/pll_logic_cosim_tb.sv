// Vector mapping of the co-simulation top

`timescale 1ns / 1ps

module pll_logic_cosim_tb;

    logic [29:0] in = 30'd0;
    logic [42:0] out;
    logic [42:0] pattern = 43'd0;
    logic [29:0] seen;

    // Core outputs forced from the pattern
    // Icarus evaluates a forced expression only once, so each field is a wire.
    wire [4:0] forced_ratio = pattern[4:0];
    wire [1:0] forced_quad = pattern[6:5];
    wire [2:0] forced_pi_code = pattern[9:7];
    wire [5:0] forced_dtc_code = pattern[15:10];
    wire       forced_div_rst = pattern[16];
    wire       forced_chop = pattern[17];
    wire [5:0] forced_band = pattern[23:18];
    wire       forced_bias_en = pattern[24];
    wire       forced_preset_en = pattern[25];
    wire       forced_fll_en = pattern[26];
    wire       forced_fll_bypass = pattern[27];
    wire       forced_loop_en = pattern[28];
    wire       forced_locked = pattern[29];
    wire       forced_cal_fail = pattern[30];
    wire [6:0] forced_dcc_code = pattern[37:31];
    wire       forced_duty_chop = pattern[38];
    wire [3:0] forced_state = pattern[42:39];

    `include "report.svh"

    pll_logic_cosim dut (.in(in), .out(out));

    // Inputs as the core sees them, in the order of the input vector
    assign seen = {dut.core.bus_wdata, dut.core.bus_addr, dut.core.bus_we, dut.core.duty_sign,
                   dut.core.vctrl_high, dut.core.vctrl_low, dut.core.div_late, dut.core.escape,
                   dut.core.sign, dut.core.div_clk, dut.core.rst_n, dut.core.ref_clk};

    // Field of the output vector
    function automatic int field(int lsb, int width);
        return int'((out >> lsb) & ((43'd1 << width) - 43'd1));
    endfunction

    task automatic cycles(int count);
        repeat (count) begin
            #2 in[0] = 1'b1;
            #2 in[0] = 1'b0;
        end
    endtask

    task automatic write(logic [3:0] address, logic [15:0] data);
        in[29:14] = data;
        in[13:10] = address;
        in[9] = 1'b1;
        cycles(1);
        in[9] = 1'b0;
    endtask

    initial begin
        string names[30];
        names = '{"ref_clk", "rst_n", "div_clk", "sign", "escape", "div_late", "vctrl_low", "vctrl_high",
                  "duty_sign", "bus_we", "bus_addr[0]", "bus_addr[1]", "bus_addr[2]", "bus_addr[3]",
                  "bus_wdata[0]", "bus_wdata[1]", "bus_wdata[2]", "bus_wdata[3]", "bus_wdata[4]",
                  "bus_wdata[5]", "bus_wdata[6]", "bus_wdata[7]", "bus_wdata[8]", "bus_wdata[9]",
                  "bus_wdata[10]", "bus_wdata[11]", "bus_wdata[12]", "bus_wdata[13]", "bus_wdata[14]",
                  "bus_wdata[15]"};

        // Walk a one through the input vector
        for (int bit_index = 0; bit_index < 30; bit_index++) begin
            in = 30'd1 << bit_index;
            #1 report($sformatf("in[%0d] reaches %s", bit_index, names[bit_index]), seen === in,
                      $sformatf("core sees 0x%08h", seen));
        end
        in = 30'd0;

        // Walk a one through the core's outputs
        force dut.ratio = forced_ratio;
        force dut.quad = forced_quad;
        force dut.pi_code = forced_pi_code;
        force dut.dtc_code = forced_dtc_code;
        force dut.div_rst = forced_div_rst;
        force dut.chop = forced_chop;
        force dut.band = forced_band;
        force dut.bias_en = forced_bias_en;
        force dut.preset_en = forced_preset_en;
        force dut.fll_en = forced_fll_en;
        force dut.fll_bypass = forced_fll_bypass;
        force dut.loop_en = forced_loop_en;
        force dut.locked = forced_locked;
        force dut.cal_fail = forced_cal_fail;
        force dut.dcc_code = forced_dcc_code;
        force dut.duty_chop = forced_duty_chop;
        force dut.state = forced_state;
        for (int bit_index = 0; bit_index < 43; bit_index++) begin
            pattern = 43'd1 << bit_index;
            #1 report($sformatf("out[%0d] alone", bit_index), out === pattern,
                      $sformatf("out = 0x%011h", out));
        end
        release dut.ratio;
        release dut.quad;
        release dut.pi_code;
        release dut.dtc_code;
        release dut.div_rst;
        release dut.chop;
        release dut.band;
        release dut.bias_en;
        release dut.preset_en;
        release dut.fll_en;
        release dut.fll_bypass;
        release dut.loop_en;
        release dut.locked;
        release dut.cal_fail;
        release dut.dcc_code;
        release dut.duty_chop;
        release dut.state;

        // Manual start through the vectors
        $display("reset for 4 cycles, then BAND = 42 and CTRL = enable, band_override, manual");
        cycles(4);
        in[1] = 1'b1;
        cycles(4);
        write(4'h3, 16'd42);
        write(4'h2, 16'h0015);
        cycles(6);
        report("manual start: HOLD on band 42, bias on, divider released, dcc_code 64",
               field(39, 4) == 8 && field(18, 6) == 42 && field(24, 1) == 1 && field(25, 6) == 0 &&
               field(16, 1) == 0 && field(31, 7) == 64 && field(0, 5) == 19,
               $sformatf("out = 0x%011h", out));
        write(4'h2, 16'h0005);
        cycles(2);
        report("manual cleared: RUN with loop_en", field(39, 4) == 6 && field(28, 1) == 1,
               $sformatf("out = 0x%011h", out));

        finish();
    end

    initial stop_after(1ms);

endmodule
