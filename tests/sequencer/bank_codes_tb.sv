// Bank codes that the sequencer applies in each mode

`timescale 1ns / 1ps

module bank_codes_tb;

    localparam int RUN_CLOCKS   = 200;
    localparam int QUIET_CLOCKS = 50;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] mode  = 3'd0;
    logic       bias_en;
    logic [2:0] cell_en;
    logic [6:0] c1, c2;

    hoyden_pa_sequencer dut (.*);

    always #5 clk = ~clk;

    logic [17:0] outputs_last;
    int         last_change;

`include "thermometer.svh"

    initial begin
        for (int target = 1; target <= 7; target++) begin
            rst_n = 1'b0;
            mode  = target[2:0];
            repeat (3) @(posedge clk);
            #2 rst_n = 1'b1;

            // Settled means the mode's weight with the bias on and no move for a while
            outputs_last = {bias_en, cell_en, c1, c2};
            last_change  = 0;
            for (int count = 1; count <= RUN_CLOCKS; count++) begin
                @(negedge clk);
                if ({bias_en, cell_en, c1, c2} !== outputs_last)
                    last_change = count;
                outputs_last = {bias_en, cell_en, c1, c2};
            end

            if ((^{bias_en, cell_en, c1, c2}) === 1'bx)
                $display("mode %0d unknown %b %b %b %b", target, bias_en, cell_en, c1, c2);
            else if (bias_en !== 1'b1 || cell_en !== target[2:0] || last_change > RUN_CLOCKS - QUIET_CLOCKS)
                $display("mode %0d unsettled: weight %0d, bias %b, last move at clock %0d",
                         target, cell_en, bias_en, last_change);
            else if (cells(c1) < 0 || cells(c2) < 0)
                $display("mode %0d lines c1 %b c2 %b are no thermometer code", target, c1, c2);
            else
                $display("mode %0d c1 %0d c2 %0d", target, cells(c1), cells(c2));
        end

        $display("modes done");
        $finish;
    end

endmodule
