// Self-checking testbench of the power sequencer driving the amplifier model

`timescale 1ns / 1ps

module hoyden_pa_sequencer_tb;

    localparam int STEP_CLOCKS   = 8;
    localparam int WAKE_CLOCKS   = 32;
    localparam int SETTLE_CLOCKS = 160;

    // A random hold this long ends at the target's state from any start (wake, codes and
    // seven steps take 96 clocks)
    localparam int SETTLED_HOLD = 120;

    // Steady tone of -15 dBm available from 50 ohm, as in the whole run, as the peak
    // amplitude that the model takes
    localparam real TONE_DBM = -15.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] mode  = 3'd0;
    logic       bias_en;
    logic [2:0] cell_en;
    logic [6:0] c1, c2;

    real        a_in;
    real        a_out, i_dd_ma;
    logic [2:0] model_weight, model_cap_mode;
    logic       state_known;

    hoyden_pa_sequencer dut (.*);

    hoyden_pa_model model (
        .bias_en, .cell_en, .c1, .c2, .a_in, .a_out, .i_dd_ma,
        .weight(model_weight), .cap_mode(model_cap_mode), .state_known
    );

    initial a_in = $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));

    always #5 clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0d ns: %s", $time, message);
    endtask

    // Clocks are counted at the falling edge, where every output is stable
    function automatic int cycle_now();
        return int'($time / 10);
    endfunction

    function automatic logic [13:0] codes_of(input int cap_mode);
        return dut.bank_lines(cap_mode[2:0]);
    endfunction

`include "thermometer.svh"

    // Two modes may share codes, so the highest mode that has the applied codes is taken
    // as the cap mode, which is the network that the cells actually see.
    function automatic int cap_mode_of(input logic [13:0] codes);
        int found = 0;
        for (int m = 1; m <= 7; m++)
            if (codes_of(m) === codes)
                found = m;
        return found;
    endfunction

    // Sequencing rules
    // The mode whose codes a code move applies
    function automatic int next_cap(input int target, input int weight, input int cap);
        if (weight <= 1)
            return target;
        return cap > target ? cap - 1 : cap + 1;
    endfunction

    typedef enum int {NO_MOVE, BIAS_ON, BIAS_OFF, STEP_UP, STEP_DOWN, CODES} move_kind;

    // With at most one unit on, the codes go straight to the target's, and with more on they
    // move one mode at a time, ahead of each step up
    function automatic move_kind due_move(input int target, input logic bias, input int weight,
                                          input int cap, input logic [13:0] codes);
        if (target == 0 && weight != 0)
            return STEP_DOWN;
        if (target == 0 && bias)
            return BIAS_OFF;
        if (target == 0)
            return NO_MOVE;
        if (!bias)
            return BIAS_ON;
        if (weight > target)
            return STEP_DOWN;
        if (cap != target && weight <= 1)
            return codes === codes_of(target) ? NO_MOVE : CODES;
        if (weight < cap && weight < target)
            return STEP_UP;
        if (cap != target)
            return codes === codes_of(next_cap(target, weight, cap)) ? NO_MOVE : CODES;
        return NO_MOVE;
    endfunction

    // One unit's worth of output power at a state of weight w is what its last unit adds,
    // P(w) - P(w - 1). The model's gain at the state gives the output amplitude per unit,
    // a_out / w, and power goes as the amplitude squared, so that is (2w - 1) (a_out / w)^2
    // in 50 ohm (10 a^2 mW for a peak amplitude a in volts). A move may change the output by
    // the larger of the worths of the states on either side of it. A weight step then uses
    // its whole allowance, and a code move at weight w may change the power by (2w - 1) / w^2
    // of the larger side, all of it at weight 1.
    function automatic real power_mw(input real amplitude);
        return 10.0 * amplitude * amplitude;
    endfunction

    function automatic real unit_worth_mw(input int weight, input real amplitude);
        if (weight == 0)
            return 0.0;
        return (2 * weight - 1) * power_mw(amplitude / weight);
    endfunction

    // Checks on every clock
    logic       checking   = 1'b0;
    logic       reset_seen = 1'b0;
    logic       bias_last;
    logic [2:0] weight_last;
    logic [13:0] codes_last;
    real        output_last;
    int         last_move  = -1000;
    int         wake_start = -1000;

    // The target and cap mode that the sequencer acts on at an edge are those it held before
    // the edge
    logic [2:0] target_before, cap_before;

    always @(posedge clk) begin
        target_before <= dut.target;
        cap_before    <= dut.cap_mode;
    end

    // Outputs are unknown until the first reset, which starts the checks
    always @(negedge rst_n) begin
        checking   = 1'b1;
        reset_seen = 1'b1;
    end

    always @(negedge clk) begin
        if (checking) begin
            int       cap;
            int       changes;
            move_kind seen, due;
            real      worth, step;

            // Reduction XOR instead of $isunknown, which reads 1 for known values in this Icarus
            if ((^{bias_en, cell_en, c1, c2}) === 1'bx) begin
                fail($sformatf("unknown output %b %b %b %b", bias_en, cell_en, c1, c2));
            end else begin
                cap = cap_mode_of({c1, c2});
                if (cells(c1) < 0 || cells(c2) < 0)
                    fail($sformatf("bank lines c1=%b c2=%b are no thermometer code", c1, c2));
                else if (cap == 0)
                    fail($sformatf("codes c1=%0d c2=%0d belong to no mode", cells(c1), cells(c2)));
                else if (cell_en > cap)
                    fail($sformatf("weight %0d above cap mode %0d", cell_en, cap));
                else if (!state_known)
                    fail($sformatf("the model has no state for c1=%0d c2=%0d", cells(c1), cells(c2)));
                if (cell_en != 3'd0 && !bias_en)
                    fail($sformatf("weight %0d with the bias off", cell_en));

                if (reset_seen) begin
                    last_move  = -1000;
                    wake_start = -1000;
                end else begin
                    changes = int'(bias_en != bias_last) + int'(cell_en != weight_last)
                            + int'({c1, c2} != codes_last);
                    seen = NO_MOVE;
                    if (changes > 1)
                        fail("bias, weight and codes moved on the same clock");
                    else if (bias_en && !bias_last)
                        seen = BIAS_ON;
                    else if (!bias_en && bias_last)
                        seen = BIAS_OFF;
                    else if (int'(cell_en) == int'(weight_last) + 1)
                        seen = STEP_UP;
                    else if (int'(cell_en) == int'(weight_last) - 1)
                        seen = STEP_DOWN;
                    else if (cell_en != weight_last)
                        fail($sformatf("weight jumped from %0d to %0d", weight_last, cell_en));
                    else if ({c1, c2} != codes_last)
                        seen = CODES;

                    due = due_move(target_before, bias_last, weight_last, cap_before, codes_last);
                    if (cycle_now() - last_move < STEP_CLOCKS || cycle_now() - wake_start < WAKE_CLOCKS) begin
                        if (changes > 0)
                            fail($sformatf("move %0d clocks after the last one and %0d after the bias came on",
                                           cycle_now() - last_move, cycle_now() - wake_start));
                    end else if (seen != due) begin
                        if (seen == STEP_UP && due == CODES)
                            fail($sformatf("weight rose to %0d before the codes of mode %0d", cell_en, target_before));
                        else if (seen == CODES && due == STEP_DOWN)
                            fail($sformatf("codes moved with the weight %0d above mode %0d", weight_last, target_before));
                        else if (seen == NO_MOVE)
                            fail($sformatf("%s due towards mode %0d but not made", due.name(), target_before));
                        else if (changes == 1)
                            fail($sformatf("%s where %s is due towards mode %0d", seen.name(), due.name(), target_before));
                    end
                    if (seen == CODES && {c1, c2} !== codes_of(next_cap(target_before, weight_last, cap_before)))
                        fail($sformatf("codes c1=%0d c2=%0d are not those of mode %0d", cells(c1), cells(c2),
                                       next_cap(target_before, weight_last, cap_before)));

                    if (changes > 0) begin
                        worth = unit_worth_mw(weight_last, output_last);
                        if (unit_worth_mw(cell_en, a_out) > worth)
                            worth = unit_worth_mw(cell_en, a_out);
                        step = power_mw(a_out) - power_mw(output_last);
                        if (step < 0.0)
                            step = -step;
                        if (step > worth * (1.0 + 1.0e-9) + 1.0e-12)
                            fail($sformatf("output power stepped by %.4f mW, one unit is worth %.4f mW",
                                           step, worth));
                        if (bias_en && !bias_last)
                            wake_start = cycle_now();
                        last_move = cycle_now();
                    end
                end
            end

            bias_last   = bias_en;
            weight_last = cell_en;
            codes_last  = {c1, c2};
            output_last = a_out;
            if (rst_n)
                reset_seen = 1'b0;
        end
    end

    // Stimulus helpers
    // Inputs change 2 ns after a rising edge, well clear of the sampling edges, except in
    // the glitch cases that place them deliberately.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic reset_pulse(input logic [2:0] held_mode);
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (bias_en !== 1'b0 || cell_en !== 3'd0 || {c1, c2} !== codes_of(1))
            fail("reset did not clear the outputs at once");
        mode = held_mode;
        clocks(3);
        rst_n = 1'b1;
    endtask

    task automatic wait_move(input int limit, output int at);
        logic [17:0] start;
        start = {bias_en, cell_en, c1, c2};
        at = -1;
        repeat (limit) begin
            @(negedge clk);
            if ({bias_en, cell_en, c1, c2} !== start) begin
                at = cycle_now();
                return;
            end
        end
        fail($sformatf("no move within %0d clocks", limit));
    endtask

    task automatic wait_weight(input logic [2:0] value);
        int count = 0;
        while (cell_en !== value && count < SETTLE_CLOCKS) begin
            @(negedge clk);
            count++;
        end
        if (cell_en !== value)
            fail($sformatf("weight never reached %0d", value));
    endtask

    task automatic wait_codes(input int cap_mode);
        int count = 0;
        while ({c1, c2} !== codes_of(cap_mode) && count < SETTLE_CLOCKS) begin
            @(negedge clk);
            count++;
        end
        if ({c1, c2} !== codes_of(cap_mode))
            fail($sformatf("codes of mode %0d never applied", cap_mode));
    endtask

    // Settled in a mode means its table's weight and codes with the bias on, and the
    // sequencer's own cap mode on the target. Mode 0 leaves the codes of the last mode.
    task automatic expect_state(input string name, input int weight, input int cap_mode,
                                input logic bias);
        if (cell_en !== weight[2:0] || {c1, c2} !== codes_of(cap_mode) || bias_en !== bias)
            fail($sformatf("%s: state (%0d, c1=%0d c2=%0d, bias %b), expected (%0d, mode %0d codes, bias %b)",
                           name, cell_en, cells(c1), cells(c2), bias_en, weight, cap_mode, bias));
        if (weight != 0 && dut.cap_mode !== cap_mode[2:0])
            fail($sformatf("%s: internal cap mode %0d, expected %0d", name, dut.cap_mode, cap_mode));
    endtask

    task automatic settle(input string name, input int target, input int cap_mode);
        clocks(SETTLE_CLOCKS);
        expect_state(name, target, cap_mode, target != 0);
    endtask

    task automatic expect_quiet(input string name, input int count);
        int start = last_move;
        clocks(count);
        if (last_move != start)
            fail($sformatf("%s: outputs moved", name));
    endtask

    // Random mode changes from a fixed seed: holds from a clock to a settled state, one-clock
    // glitches, pulses shorter than a clock and resets, with the last mode that was held long
    // enough to settle checked each time
    // $random updates its seed in place, which this Icarus cannot do to an automatic variable
    integer seed;

    task automatic random_run(input integer start_seed, input int count);
        int         kind, hold;
        logic [2:0] held, restore;
        seed = start_seed;
        for (int change = 0; change < count; change++) begin
            kind = $unsigned($random(seed)) % 16;
            held = 3'($unsigned($random(seed)) % 8);
            if (kind == 0) begin
                reset_pulse(held);
                clocks($unsigned($random(seed)) % 60 + 1);
            end else if (kind <= 2) begin
                restore = mode;
                mode = held;
                clocks(1);
                mode = restore;
                clocks($unsigned($random(seed)) % 20 + 1);
            end else if (kind == 3) begin
                // Half-nanosecond offsets keep the pulse's edges off the clock edges
                restore = mode;
                #($unsigned($random(seed)) % 6 + 0.5) mode = held;
                #($unsigned($random(seed)) % 8 + 1) mode = restore;
                clocks(2);
            end else begin
                mode = held;
                hold = kind >= 13 ? SETTLED_HOLD + $unsigned($random(seed)) % 60
                                  : $unsigned($random(seed)) % (kind * 8) + 1;
                clocks(hold);
                if (hold >= SETTLED_HOLD)
                    expect_state($sformatf("random seed %0d, change %0d, mode %0d", start_seed, change, held),
                                 held, held == 0 ? cap_mode_of({c1, c2}) : held, held != 0);
            end
        end
    endtask

    // Cases
    int at, previous, release_cycle;

    initial begin
        // Reset with mode 0 held
        reset_pulse(3'd0);
        expect_quiet("mode 0 after reset", 100);
        expect_state("mode 0 after reset", 0, 1, 1'b0);

        // Power-up timing from reset with mode 7 held
        reset_pulse(3'd7);
        release_cycle = cycle_now();
        wait_move(20, at);
        if (!bias_en || at - release_cycle > 10)
            fail($sformatf("bias came on %0d clocks after release", at - release_cycle));
        previous = at;
        wait_move(40, at);
        if ({c1, c2} !== codes_of(7) || cell_en !== 3'd0 || at - previous != WAKE_CLOCKS)
            fail($sformatf("first move after wake at %0d clocks is not the mode 7 codes", at - previous));
        for (int step = 1; step <= 7; step++) begin
            previous = at;
            wait_move(20, at);
            if (cell_en !== step[2:0] || at - previous != STEP_CLOCKS)
                fail($sformatf("weight %0d after %0d clocks, expected %0d after 8", cell_en, at - previous, step));
        end
        settle("power-up to mode 7", 7, 7);

        // Power-down 7 to 1: weight first, codes last
        mode = 3'd1;
        for (int step = 6; step >= 1; step--) begin
            wait_move(40, at);
            if (cell_en !== step[2:0] || {c1, c2} !== codes_of(7))
                fail($sformatf("power-down: weight %0d with c1=%0d c2=%0d, expected %0d with mode 7 codes",
                               cell_en, cells(c1), cells(c2), step));
        end
        wait_move(40, at);
        expect_state("power-down codes last", 1, 1, 1'b1);
        settle("power-down to mode 1", 1, 1);

        // Reversal 1 to 7 and straight back to 1, within the wait after the code move
        mode = 3'd7;
        wait_codes(7);
        clocks(2);
        mode = 3'd1;
        settle("reversal 1-7-1", 1, 1);

        // The same reversal taken before the code move, and one taken on the move's own clock
        mode = 3'd7;
        clocks(3);
        mode = 3'd1;
        settle("reversal 1-7-1 before the codes", 1, 1);
        mode = 3'd7;
        clocks(1);
        mode = 3'd1;
        settle("one-clock reversal 1-7-1", 1, 1);

        // Reversal 7 to 1 and back to 7 between steps down
        mode = 3'd7;
        settle("back to mode 7", 7, 7);
        mode = 3'd1;
        wait_weight(3'd6);
        clocks(3);
        mode = 3'd7;
        settle("reversal 7-1-7", 7, 7);

        // Mode change during the wake, up and then to shutdown
        mode = 3'd0;
        settle("shutdown from 7", 0, 7);
        mode = 3'd3;
        wait_move(20, at);
        previous = at;
        clocks(10);
        mode = 3'd6;
        wait_move(40, at);
        // Modes 6 and 7 may share codes, and then the cap mode moves silently on the first
        // clock after the wake and the first weight step comes on the next
        if (codes_of(6) !== codes_of(7)) begin
            if ({c1, c2} !== codes_of(6) || at - previous != WAKE_CLOCKS)
                fail($sformatf("wake: first move %0d clocks after the bias is not the mode 6 codes", at - previous));
        end else if (cell_en !== 3'd1 || at - previous != WAKE_CLOCKS + 1)
            fail($sformatf("wake: first move %0d clocks after the bias is not weight 1", at - previous));
        settle("change during wake", 6, 6);
        mode = 3'd0;
        settle("shutdown from 6", 0, 6);
        mode = 3'd2;
        wait_move(20, at);
        clocks(12);
        mode = 3'd0;
        settle("shutdown during wake", 0, 6);

        // Mode change during the wait after a code move
        mode = 3'd2;
        settle("up to mode 2", 2, 2);
        mode = 3'd5;
        wait_codes(5);
        clocks(3);
        mode = 3'd4;
        settle("change after code move", 4, 4);

        // Mode changes between steps
        mode = 3'd7;
        wait_weight(3'd5);
        clocks(4);
        mode = 3'd6;
        settle("raise between steps", 6, 6);
        mode = 3'd7;
        wait_weight(3'd7);
        mode = 3'd2;
        wait_weight(3'd5);
        clocks(4);
        mode = 3'd3;
        settle("lower between steps", 3, 3);

        // Mode 0 in mid-step keeps the codes and then drops the bias
        mode = 3'd7;
        wait_weight(3'd4);
        clocks(3);
        mode = 3'd0;
        settle("mode 0 in mid-step", 0, 4);
        mode = 3'd2;
        settle("up from mode 0", 2, 2);

        // Reset in mid-step and in the wake
        mode = 3'd7;
        wait_weight(3'd5);
        clocks(3);
        reset_pulse(3'd5);
        settle("reset in mid-step", 5, 5);
        mode = 3'd0;
        settle("shutdown from 5", 0, 5);
        mode = 3'd6;
        wait_move(20, at);
        clocks(5);
        reset_pulse(3'd3);
        settle("reset in wake", 3, 3);

        // Glitches shorter than two samples
        @(posedge clk);
        #6 mode = 3'd6;
        #7 mode = 3'd3;
        expect_quiet("7 ns glitch", 60);
        @(posedge clk);
        #1 mode = 3'd0;
        #10 mode = 3'd3;
        expect_quiet("one-clock glitch to mode 0", 60);
        clocks(1);
        mode = 3'd7;
        clocks(1);
        mode = 3'd3;
        expect_quiet("one-clock glitch to mode 7", 60);
        expect_state("after glitches", 3, 3, 1'b1);

        // Skewed bus 3 to 4 through 7 for one sample
        @(posedge clk);
        #8 mode = 3'd7;
        #4 mode = 3'd4;
        wait_move(20, at);
        if ({c1, c2} !== codes_of(4))
            fail($sformatf("skewed bus: first move to c1=%0d c2=%0d, expected mode 4 codes", cells(c1), cells(c2)));
        settle("skewed bus", 4, 4);

        // Two equal samples must be taken
        @(posedge clk);
        #1 mode = 3'd1;
        #20 mode = 3'd4;
        wait_move(20, at);
        if (cell_en !== 3'd3)
            fail("a mode held for two samples was ignored");
        settle("two-sample pulse", 4, 4);

        // Random runs
        random_run(20240611, 300);
        random_run(7, 300);
        random_run(1931, 300);
        mode = 3'd5;
        settle("random changes", 5, 5);

        $display("failures = %0d", failures);
        $finish;
    end

    // A run that hangs has no figure
    initial begin
        #5ms;
        $fatal(1, "watchdog expired after %0d failures", failures);
    end

endmodule
