// Self-checking testbench for regs

`timescale 1ns / 1ps

module regs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  bus_addr = 4'd0;
    logic [15:0] bus_wdata = 16'd0;
    logic        bus_we = 1'b0;
    logic [15:0] bus_rdata;
    logic        locked = 1'b0;
    logic        band_done = 1'b0;
    logic        cal_done = 1'b0;
    logic        gain_at_rail = 1'b0;
    logic [3:0]  state = 4'd0;
    logic [5:0]  band_in_use = 6'd0;
    logic [5:0]  gain_in_use = 6'd0;
    logic [7:0]  loss_count = 8'd0;
    logic [6:0]  dcc_code = 7'd0;
    logic        dcc_done = 1'b0;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        fcw_commit;
    logic        enable;
    logic        lms_en;
    logic        band_override;
    logic        gain_override;
    logic [5:0]  band_set;
    logic [5:0]  gain_set;
    logic [2:0]  lms_step;
    logic        cal_fail;
    logic        loss_clear;
    logic        spread_active = 1'b0;
    logic        spread_en;
    logic [7:0]  spread_depth;
    logic [9:0]  spread_rate;
    logic        dcc_enable;
    logic        div_shift_taken = 1'b0;
    logic        manual;
    logic [3:0]  div_shifts;
    logic        div_shift_early;

    `include "report.svh"
    int commits = 0;
    int clears = 0;

    regs dut (.*);

    always #2 clk = ~clk;

    always @(posedge clk) begin
        if (fcw_commit === 1'b1) commits++;
        if (loss_clear === 1'b1) clears++;
    end

    task automatic check(string label, logic condition);
        report(label, condition, $sformatf("rdata=0x%04h n_int=%0d frac=0x%04h",
                                          bus_rdata, n_int, frac));
    endtask

    task automatic write(logic [3:0] address, logic [15:0] data);
        bus_addr = address;
        bus_wdata = data;
        bus_we = 1'b1;
        @(posedge clk);
        #1 bus_we = 1'b0;
    endtask

    task automatic read(logic [3:0] address, output logic [15:0] value);
        bus_addr = address;
        #0.1 value = bus_rdata;
    endtask

    task automatic expect_read(string label, logic [3:0] address, logic [15:0] expected);
        logic [15:0] value;
        read(address, value);
        report($sformatf("%s: 0x%04h", label, value), value === expected,
               $sformatf("expected 0x%04h", expected));
    endtask

    // Try one channel word and check whether it is taken
    task automatic try_fcw(int n, int f, logic accepted);
        logic [4:0]  n_before;
        logic [15:0] f_before;
        int          commits_before = commits;
        logic [15:0] status;
        n_before = n_int;
        f_before = frac;
        write(4'h6, 16'h0010);
        write(4'h0, f[15:0]);
        write(4'h1, n[15:0]);
        read(4'h6, status);
        if (accepted)
            check($sformatf("N = %0d, F = 0x%04h accepted", n, f),
                  n_int == n[4:0] && frac == f[15:0] && commits == commits_before + 1 &&
                  status == 16'h0000);
        else
            check($sformatf("N = %0d, F = 0x%04h refused, word kept, fcw_error set", n, f),
                  n_int == n_before && frac == f_before && commits == commits_before &&
                  status == 16'h0010);
    endtask

    initial begin
        $display("reset: asserting rst_n for two cycles");
        #0.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        // Reset values
        expect_read("reset FCW_FRAC", 4'h0, 16'h3000);
        expect_read("reset FCW_INT", 4'h1, 16'd19);
        expect_read("reset CTRL", 4'h2, 16'h0000);
        expect_read("reset LMS_STEP", 4'h5, 16'h0002);
        expect_read("reset STATUS", 4'h6, 16'h0000);
        expect_read("reset SPREAD_CTRL", 4'hc, 16'h0000);
        expect_read("reset DIV_SHIFT", 4'h9, 16'h0000);
        check("reset no divider shift, manual clear", div_shifts == 4'd0 && !div_shift_early && !manual);
        expect_read("reset SPREAD_DEPTH 82", 4'hd, 16'd82);
        expect_read("reset SPREAD_RATE 132", 4'he, 16'd132);
        check("reset spread off", spread_en == 1'b0 && spread_depth == 8'd82 && spread_rate == 10'd132);
        check("reset channel word N = 19.1875", n_int == 5'd19 && frac == 16'h3000);
        check("reset gain override value 14", gain_set == 6'd14);

        // Stage F until N is written
        write(4'h0, 16'h1234);
        check("F staged, word in use unchanged", frac == 16'h3000 && n_int == 5'd19);
        expect_read("staged FCW_FRAC reads back", 4'h0, 16'h1234);
        write(4'h1, 16'd12);
        check("N = 12 commits the staged F", n_int == 5'd12 && frac == 16'h1234);
        expect_read("FCW_INT reads back", 4'h1, 16'd12);

        // Channel words at and beyond the range
        try_fcw(10, 0, 1'b1);
        try_fcw(9, 16'hffff, 1'b0);
        try_fcw(19, 16'hffff, 1'b1);
        try_fcw(20, 0, 1'b1);
        try_fcw(20, 1, 1'b0);
        try_fcw(21, 0, 1'b0);
        try_fcw(0, 0, 1'b0);
        try_fcw(31, 0, 1'b0);
        // Bits above 4 are not part of N, so 0x33 writes N = 19
        try_fcw(16'h0033, 0, 1'b1);

        // fcw_error stays set until a 1 is written to bit 4
        write(4'h1, 16'd25);
        write(4'h6, 16'h0008);
        expect_read("fcw_error kept by a write of bit 3 alone", 4'h6, 16'h0010);
        write(4'h6, 16'hffef);
        expect_read("fcw_error kept by a write without bit 4", 4'h6, 16'h0010);
        write(4'h6, 16'h0010);
        expect_read("fcw_error cleared by a write of bit 4", 4'h6, 16'h0000);

        // Control fields
        write(4'h2, 16'hfff5);
        expect_read("CTRL keeps bits 4:0 only", 4'h2, 16'h0015);
        check("CTRL fields", enable && !lms_en && band_override && !gain_override && manual);
        write(4'h2, 16'h000a);
        expect_read("CTRL fields swapped read back", 4'h2, 16'h000a);
        check("CTRL fields swapped", !enable && lms_en && !band_override && gain_override && !manual);
        write(4'h2, 16'h0010);
        expect_read("CTRL manual alone", 4'h2, 16'h0010);
        check("CTRL manual alone", !enable && !lms_en && !band_override && !gain_override && manual);
        write(4'h2, 16'h000a);

        // Divider shifts count down as they are taken
        write(4'h9, 16'hffe7);
        expect_read("DIV_SHIFT keeps bits 4:0, 7 later", 4'h9, 16'h0007);
        check("DIV_SHIFT 7 later", div_shifts == 4'd7 && !div_shift_early);
        repeat (3) @(posedge clk);
        expect_read("DIV_SHIFT held while none is taken", 4'h9, 16'h0007);
        div_shift_taken = 1'b1;
        repeat (3) @(posedge clk);
        #1 div_shift_taken = 1'b0;
        expect_read("DIV_SHIFT after 3 taken", 4'h9, 16'h0004);
        write(4'h9, 16'h0012);
        expect_read("DIV_SHIFT 2 earlier", 4'h9, 16'h0012);
        check("DIV_SHIFT 2 earlier", div_shifts == 4'd2 && div_shift_early);
        div_shift_taken = 1'b1;
        repeat (4) @(posedge clk);
        #1 div_shift_taken = 1'b0;
        expect_read("DIV_SHIFT stops at 0 and keeps the direction", 4'h9, 16'h0010);
        write(4'h9, 16'h001f);
        expect_read("DIV_SHIFT 15 earlier", 4'h9, 16'h001f);
        bus_addr = 4'h9;
        bus_wdata = 16'h0003;
        bus_we = 1'b1;
        div_shift_taken = 1'b1;
        @(posedge clk);
        #1 bus_we = 1'b0;
        div_shift_taken = 1'b0;
        expect_read("DIV_SHIFT write wins over a shift taken in its cycle", 4'h9, 16'h0003);
        write(4'h9, 16'h0000);
        expect_read("DIV_SHIFT cleared", 4'h9, 16'h0000);

        // Band, gain and step registers
        write(4'h3, 16'hffea);
        check("BAND override value", band_set == 6'h2a);
        band_in_use = 6'd37;
        expect_read("BAND reads the band in use", 4'h3, 16'd37);
        write(4'h4, 16'hff15);
        check("DTC_GAIN override value", gain_set == 6'h15);
        gain_in_use = 6'd50;
        expect_read("DTC_GAIN reads the gain in use", 4'h4, 16'd50);
        write(4'h5, 16'hfffd);
        expect_read("LMS_STEP keeps bits 2:0", 4'h5, 16'd5);
        check("LMS step value", lms_step == 3'd5);

        // Status fields from the units
        locked = 1'b1;
        expect_read("STATUS locked", 4'h6, 16'h0001);
        locked = 1'b0;
        band_done = 1'b1;
        expect_read("STATUS band_done", 4'h6, 16'h0002);
        band_done = 1'b0;
        cal_done = 1'b1;
        expect_read("STATUS cal_done", 4'h6, 16'h0004);
        cal_done = 1'b0;
        state = 4'hb;
        expect_read("STATUS sequencer state", 4'h6, 16'h0b00);
        state = 4'h0;

        // cal_fail is sticky and cleared by a 1 in bit 3
        gain_at_rail = 1'b1;
        @(posedge clk);
        #1 gain_at_rail = 1'b0;
        check("cal_fail set by G at a rail", cal_fail == 1'b1);
        expect_read("STATUS cal_fail", 4'h6, 16'h0008);
        repeat (3) @(posedge clk);
        check("cal_fail kept once G leaves the rail", cal_fail == 1'b1);
        write(4'h6, 16'h0010);
        check("cal_fail kept by a write of bit 4 alone", cal_fail == 1'b1);
        write(4'h6, 16'h0008);
        check("cal_fail cleared by a write of bit 3", cal_fail == 1'b0);

        // Loss count reads through and any write clears it
        loss_count = 8'd200;
        expect_read("LOSS_COUNT", 4'h7, 16'd200);
        clears = 0;
        write(4'h7, 16'h0000);
        check("LOSS_COUNT write gives one clear", clears == 1);

        // Spread fields and the active flag
        write(4'hc, 16'hffff);
        expect_read("SPREAD_CTRL keeps bit 0", 4'hc, 16'h0001);
        check("spread enabled", spread_en == 1'b1);
        spread_active = 1'b1;
        expect_read("SPREAD_CTRL reads active in bit 1", 4'hc, 16'h0003);
        write(4'hc, 16'hfffe);
        expect_read("SPREAD_CTRL enable cleared while active", 4'hc, 16'h0002);
        spread_active = 1'b0;
        write(4'hd, 16'hff5a);
        expect_read("SPREAD_DEPTH keeps bits 7:0", 4'hd, 16'h005a);
        write(4'he, 16'hffff);
        expect_read("SPREAD_RATE keeps bits 9:0", 4'he, 16'h03ff);
        check("spread values", !spread_en && spread_depth == 8'h5a && spread_rate == 10'h3ff);
        write(4'hd, 16'd82);
        write(4'he, 16'd132);
        check("spread writes leave the channel word", n_int == 5'd19 && frac == 16'd0);

        // DCC enable writes and reads back with the loop's code and done
        check("DCC enable low after reset", dcc_enable == 1'b0);
        dcc_code = 7'd93;
        dcc_done = 1'b1;
        write(4'h8, 16'h0100);
        check("DCC enable set by bit 8", dcc_enable == 1'b1);
        expect_read("DCC reads code, enable and done", 4'h8, 16'h035d);
        write(4'h8, 16'h00ff);
        check("DCC enable cleared, low bits ignored", dcc_enable == 1'b0);
        dcc_done = 1'b0;
        expect_read("DCC reads the code with enable and done low", 4'h8, 16'h005d);

        // Unlisted addresses read 0 and take no writes
        for (int address = 10; address < 16; address++) begin
            if (address >= 12 && address <= 14)
                continue;
            write(address[3:0], 16'hffff);
            expect_read($sformatf("address 0x%0h reads 0", address), address[3:0], 16'h0000);
        end
        check("unlisted writes leave the registers",
              n_int == 5'd19 && frac == 16'd0 && !enable && lms_en && !manual && band_set == 6'h2a &&
              gain_set == 6'h15 && lms_step == 3'd5 && !spread_en && spread_depth == 8'd82 &&
              spread_rate == 10'd132);

        finish();
    end

    initial stop_after(1ms);

endmodule
