// Drives the model through a list of states and envelope amplitudes, one a line, and writes
// its outputs. Input lines are "WEIGHT C1 C2 A_IN" with the bank codes as cell counts, output
// lines "A_OUT I_DD_MA STATE_KNOWN".

`timescale 1ns / 1ps

module model_tb;

    logic       bias_en;
    logic [2:0] cell_en;
    logic [6:0] c1, c2;
    real        a_in, a_out, i_dd_ma;
    logic [2:0] weight, cap_mode;
    logic       state_known;

    hoyden_pa_model dut (
        .bias_en(bias_en), .cell_en(cell_en), .c1(c1), .c2(c2), .a_in(a_in),
        .a_out(a_out), .i_dd_ma(i_dd_ma), .weight(weight), .cap_mode(cap_mode),
        .state_known(state_known)
    );

    initial begin
        string stimulus_path, response_path;
        int    stimulus, response, count, lines, level, code_1, code_2;
        real   amplitude;

        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=PATH");
        if (!$value$plusargs("response=%s", response_path)) $fatal(1, "no +response=PATH");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0) $fatal(1, "cannot open %s", response_path);

        bias_en = 1'b1;
        lines   = 0;
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%d %d %d %f\n", level, code_1, code_2, amplitude);
            if (count == -1) break;
            if (count != 4) $fatal(1, "%s: line %0d does not read as four numbers", stimulus_path, lines + 1);
            cell_en = 3'(level);
            c1      = 7'((8'd1 << 3'(code_1)) - 8'd1);
            c2      = 7'((8'd1 << 3'(code_2)) - 8'd1);
            a_in    = amplitude;
            #1;
            $fdisplay(response, "%.12e %.12e %0d", a_out, i_dd_ma, state_known);
            lines++;
        end
        $fclose(stimulus);
        $fclose(response);
        $display("model_lines = %0d", lines);
        $finish;
    end

endmodule
