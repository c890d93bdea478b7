// Lock detector

`timescale 1ns / 1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       escape,
    input  logic       clear_count,
    output logic       locked,
    output logic       lost,
    output logic [7:0] loss_count
);

    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_ESCAPES = 4;
    localparam int LOSS_WINDOW = 16;

    logic [6:0]             clean;
    logic [LOSS_WINDOW-2:0] history;
    logic [LOSS_WINDOW-1:0] history_next;
    logic [4:0]             escapes;
    logic                   too_many;

    // Count escapes over the last 16 cycles, this one included
    assign history_next = {history, escape};

    always_comb begin
        escapes = 5'd0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            escapes = escapes + {4'd0, history_next[i]};
    end

    assign too_many = enable && escapes >= 5'(LOSS_ESCAPES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean      <= 7'd0;
            history    <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            loss_count <= 8'd0;
        end else begin
            lost <= too_many;

            // Track the clean run and the escape history while enabled
            if (!enable || too_many) begin
                clean   <= 7'd0;
                history <= '0;
            end else begin
                history <= history_next[LOSS_WINDOW-2:0];
                if (escape)
                    clean <= 7'd0;
                else if (clean != 7'(LOCK_CYCLES))
                    clean <= clean + 7'd1;
            end

            // Declare lock on the 64th clean cycle and drop it on loss
            if (!enable || too_many)
                locked <= 1'b0;
            else if (!escape && clean == 7'(LOCK_CYCLES - 1))
                locked <= 1'b1;

            // Count losses of a declared lock, saturating
            if (clear_count)
                loss_count <= 8'd0;
            else if (too_many && locked && loss_count != 8'hff)
                loss_count <= loss_count + 8'd1;
        end
    end

endmodule
