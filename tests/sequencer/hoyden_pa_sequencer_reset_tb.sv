// Reset test of the power sequencer: unknown output bits after reset takes effect

`timescale 1ns / 1ps

module hoyden_pa_sequencer_reset_tb;

    localparam int SETTLE_CLOCKS = 160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] mode;
    logic       bias_en;
    logic [2:0] cell_en;
    logic [6:0] c1, c2;

    hoyden_pa_sequencer dut (.*);

    always #5 clk = ~clk;

    // Unknown bits, counted at every falling clock edge once the first reset has been seen
    logic checking = 1'b0;
    int   unknown_outputs = 0;
    int   checked_clocks = 0;

    always @(negedge rst_n)
        checking = 1'b1;

    always @(negedge clk) begin
        if (checking) begin
            logic [17:0] outputs;
            int         unknown;
            outputs = {bias_en, cell_en, c1, c2};
            unknown = 0;
            for (int bit_index = 0; bit_index < 18; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown++;
            if (unknown != 0)
                $display("unknown at %0d ns: bias_en %b cell_en %b c1 %b c2 %b",
                         $time, bias_en, cell_en, c1, c2);
            unknown_outputs += unknown;
            checked_clocks++;
        end
    end

    // A case that cannot reach its state has no figure
    task automatic wait_weight(input logic [2:0] value);
        int count = 0;
        while (cell_en !== value) begin
            if (count == SETTLE_CLOCKS)
                $fatal(1, "weight never reached %0d", value);
            @(negedge clk);
            count++;
        end
    endtask

    initial begin
        // Power-up: every register and both inputs start unknown, then reset is asserted
        // 1 ns in, ahead of the first clock edge
        #1 rst_n = 1'b0;
        #2 mode = 3'd7;
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
        wait_weight(3'd7);

        // Reset in mid-step, between two weight steps down, then in mid-wait after a step up
        mode = 3'd1;
        wait_weight(3'd4);
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        mode = 3'd6;
        wait_weight(3'd3);
        repeat (5) @(posedge clk);
        #7 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;
        wait_weight(3'd6);
        repeat (SETTLE_CLOCKS) @(posedge clk);

        // A power-up reset that never reached the checks would read as no unknown bits
        if (checked_clocks == 0)
            $fatal(1, "no clock was checked");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "watchdog expired");
    end

endmodule
