// Replays a whole run's reset and mode changes and prints the time of every output move

`timescale 1ps / 1ps

module replay_tb;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] mode  = 3'd0;
    logic       bias_en;
    logic [2:0] cell_en;
    logic [6:0] c1, c2;

    hoyden_pa_sequencer dut (.*);

    // Timing from plusargs, in ps
    longint first_edge, period, reset_low, reset_high, edge_time, stop;
    string  changes_path;

    initial begin
        if (!$value$plusargs("first_edge=%d", first_edge) || !$value$plusargs("period=%d", period)
            || !$value$plusargs("reset_low=%d", reset_low) || !$value$plusargs("reset_high=%d", reset_high)
            || !$value$plusargs("edge=%d", edge_time) || !$value$plusargs("stop=%d", stop)
            || !$value$plusargs("changes=%s", changes_path))
            $fatal(1, "replay: missing plusargs");
    end

    // Each source crosses mid-swing halfway through its edge
    initial begin
        #1;
        #(first_edge + edge_time / 2 - 1);
        forever begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period - period / 2);
        end
    end

    initial begin
        #1;
        #(reset_low + edge_time / 2 - 1) rst_n = 1'b0;
        #(reset_high - reset_low) rst_n = 1'b1;
    end

    initial begin
        int     file, count;
        longint at, now;
        int     value;
        #1;
        now = 1;
        file = $fopen(changes_path, "r");
        if (file == 0)
            $fatal(1, "replay: cannot open %s", changes_path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d\n", at, value);
            if (count == 2) begin
                #(at + edge_time / 2 - now);
                now = at + edge_time / 2;
                mode = 3'(value);
            end else if (count > 0)
                $fatal(1, "replay: bad line in %s", changes_path);
        end
        $fclose(file);
    end

    // Moves are reported at the clock edge that makes them, so the printed time is the
    // edge's own time on the whole run's grid
    logic [17:0] outputs_last;

`include "thermometer.svh"

    initial begin
        #1;
        outputs_last = 18'bx;
        #(stop - 1);
        $display("replay done");
        $finish;
    end

    always @(bias_en, cell_en, c1, c2) begin
        if ({bias_en, cell_en, c1, c2} !== outputs_last && rst_n === 1'b1)
            $display("move %0d %0d %0d %0d %0d", $time - edge_time / 2, bias_en, cell_en,
                     cells(c1), cells(c2));
        outputs_last = {bias_en, cell_en, c1, c2};
    end

endmodule
