// The power sequencer of hoyden-pa turns the 3-bit power mode into the bias enable, the
// enables of the cells of weight 4, 2 and 1 and the gate lines of the seven cells of each
// shunt bank, and it makes at most one move every 8 clocks. The weight steps down first, the
// bank codes move next, and the weight then steps up, so the weight never exceeds the mode
// whose codes are in the network. With at most one unit on, the codes go straight to the
// target's. With more on, they move one mode at a time, ahead of each step up, so that no code
// move changes the output by more than one unit. A mode whose codes are already applied costs
// no wait. Mode 0 steps the weight to zero before it turns the bias off, and leaving mode 0
// turns the bias on 32 clocks ahead of the first move.

module hoyden_pa_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] mode,
    output logic       bias_en,
    output logic [2:0] cell_en,
    output logic [6:0] c1,
    output logic [6:0] c2
);

    localparam logic [4:0] STEP_WAIT = 5'd7;
    localparam logic [4:0] WAKE_WAIT = 5'd31;

    // Bank codes {c1, c2} of each mode, as cell counts
    // Best PAE at each mode's compression point among codes that keep the compression points
    // rising, from the tt load-pull of doc/loadpull.rst (make loadpull). The SPICE benches read
    // the table from this function through scripts/bank_codes.py, so it is kept only here.
    function automatic logic [5:0] bank_codes(input logic [2:0] cap_mode);
        case (cap_mode)
            3'd1:    return {3'd0, 3'd0};
            3'd2:    return {3'd0, 3'd1};
            3'd3:    return {3'd3, 3'd1};
            3'd4:    return {3'd1, 3'd2};
            3'd5:    return {3'd3, 3'd3};
            3'd6:    return {3'd4, 3'd5};
            3'd7:    return {3'd4, 3'd6};
            default: return {3'd0, 3'd0};
        endcase
    endfunction

    // Each bank's seven cells are identical, so a count of k turns on cells 0 to k-1. The
    // lines come straight from flip-flops, because a decoder after the registers could glitch
    // through other counts while a binary code changes. A move then only adds cells to a bank
    // or only removes them, and never passes through an empty or a full bank.
    function automatic logic [6:0] thermometer(input logic [2:0] count);
        return 7'((8'd1 << count) - 8'd1);
    endfunction

    function automatic logic [13:0] bank_lines(input logic [2:0] cap_mode);
        logic [5:0] codes;
        codes = bank_codes(cap_mode);
        return {thermometer(codes[5:3]), thermometer(codes[2:0])};
    endfunction

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Mode synchroniser and glitch filter
    // A new value becomes the target only after two equal synchronised samples, so a
    // mode bus that is caught mid-change for one clock is never acted on.
    logic [2:0] mode_meta, mode_sync, mode_last, target;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode_meta <= 3'd0;
            mode_sync <= 3'd0;
            mode_last <= 3'd0;
            target    <= 3'd0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
            if (mode_sync == mode_last)
                target <= mode_sync;
        end
    end

    // Moves
    // Every output change, bias_en included, is a move and reloads the wait counter, so
    // two moves are always at least 8 clocks apart.
    // cap_mode is the mode whose load is in the network
    logic [2:0] cap_mode;
    logic [4:0] wait_count;

    // A mode whose codes are already applied changes nothing in the network, so the cap
    // mode moves on without a wait. The case inequality makes unknown codes in simulation
    // take the code move, where the benches see them.
    task automatic step_codes(input logic [2:0] next);
        cap_mode <= next;
        if ({c1, c2} !== bank_lines(next)) begin
            {c1, c2}   <= bank_lines(next);
            wait_count <= STEP_WAIT;
        end
    endtask

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en    <= 1'b0;
            cell_en    <= 3'd0;
            cap_mode   <= 3'd1;
            {c1, c2}   <= bank_lines(3'd1);
            wait_count <= 5'd0;
        end else if (wait_count != 5'd0) begin
            wait_count <= wait_count - 5'd1;
        end else if (target == 3'd0) begin
            if (cell_en != 3'd0) begin
                cell_en    <= cell_en - 3'd1;
                wait_count <= STEP_WAIT;
            end else if (bias_en) begin
                bias_en    <= 1'b0;
                wait_count <= STEP_WAIT;
            end
        end else if (!bias_en) begin
            bias_en    <= 1'b1;
            wait_count <= WAKE_WAIT;
        end else if (cell_en > target) begin
            cell_en    <= cell_en - 3'd1;
            wait_count <= STEP_WAIT;
        end else if (cap_mode != target && cell_en <= 3'd1) begin
            step_codes(target);
        end else if (cell_en < cap_mode && cell_en < target) begin
            cell_en    <= cell_en + 3'd1;
            wait_count <= STEP_WAIT;
        end else if (cap_mode > target) begin
            step_codes(cap_mode - 3'd1);
        end else if (cap_mode < target) begin
            step_codes(cap_mode + 3'd1);
        end
    end

endmodule
