// Real-number model of hoyden-pa at one corner. The state comes from the sequencer's
// outputs: the enabled cells give the weight w, and the applied bank codes give the mode k
// whose load is in the network (each bank takes one line a cell, as a thermometer code).
// Every state with 0 < w <= k is scaled from mode k's own fit, because the drain current
// follows the weight while the load stays that of mode k:
//
//   g(w, k)     = g_k * w / k                         small-signal voltage gain
//   a_sat(w, k) = a_sat_k * w / k                     saturation amplitude at the output
//   x           = g(w, k) * a_in
//   r           = |x| / a_sat(w, k)
//   a_out       = x * (1 + e_k * r^2 / (1 + r^2)) / (1 + r^(2 p_k))^(1 / (2 p_k))
//   i_dd        = i_fixed + i_unit * w + s_k * a_out
//
// Amplitudes are peak volts of the envelope in 50 ohm, signed so that a two-tone envelope
// can pass through zero. The parameters are read from a file named by +model_params=PATH,
// or from model/hoyden_pa_model_tt.params when none is given.

`timescale 1ns / 1ps

module hoyden_pa_model (
    input  logic       bias_en,
    input  logic [2:0] cell_en,
    input  logic [6:0] c1,
    input  logic [6:0] c2,
    input  real        a_in,
    output real        a_out,
    output real        i_dd_ma,
    output logic [2:0] weight,
    output logic [2:0] cap_mode,
    output logic       state_known
);

    // Parameters of each mode at its own codes
    real gain_db   [1:7];
    real a_sat_v   [1:7];
    real smoothness[1:7];
    real expansion [1:7];
    real slope_ma_v[1:7];
    int  code_c1   [1:7];
    int  code_c2   [1:7];
    real i_fixed_ma;
    real i_unit_ma;
    bit  loaded = 1'b0;

    // Parameter file
    // One parameter a line: "NAME MODE VALUE", or "NAME VALUE" for the two currents, and
    // "codes MODE C1 C2". Every name of every mode must be given, so a file cut short fails.
    task automatic load_params(input string path);
        int    file, mode_index, count, found;
        string line, name;
        real   value;
        int    code_1, code_2;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        found = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            count = $sscanf(line, "%s", name);
            if (count != 1) continue;
            if (name == "codes") begin
                count = $sscanf(line, "%s %d %d %d", name, mode_index, code_1, code_2);
                if (count != 4 || mode_index < 1 || mode_index > 7)
                    $fatal(1, "model parameters: bad line '%s'", line);
                code_c1[mode_index] = code_1;
                code_c2[mode_index] = code_2;
                found++;
            end else if (name == "i_fixed_ma" || name == "i_unit_ma") begin
                count = $sscanf(line, "%s %f", name, value);
                if (count != 2) $fatal(1, "model parameters: bad line '%s'", line);
                if (name == "i_fixed_ma") i_fixed_ma = value;
                else i_unit_ma = value;
                found++;
            end else begin
                count = $sscanf(line, "%s %d %f", name, mode_index, value);
                if (count != 3 || mode_index < 1 || mode_index > 7)
                    $fatal(1, "model parameters: bad line '%s'", line);
                if (name == "gain_db") gain_db[mode_index] = value;
                else if (name == "a_sat_v") a_sat_v[mode_index] = value;
                else if (name == "smoothness") smoothness[mode_index] = value;
                else if (name == "expansion") expansion[mode_index] = value;
                else if (name == "slope_ma_v") slope_ma_v[mode_index] = value;
                else $fatal(1, "model parameters: unknown name '%s'", name);
                found++;
            end
        end
        $fclose(file);
        if (found != 7 * 6 + 2) $fatal(1, "model parameters: %0d of %0d values in %s", found, 7 * 6 + 2, path);
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path)) path = "model/hoyden_pa_model_tt.params";
        load_params(path);
    end

    // State
    // Lines that are no thermometer code match no mode, so the state is unknown
`include "thermometer.svh"

    assign weight = {cell_en[2], 2'b00} + {1'b0, cell_en[1], 1'b0} + {2'b00, cell_en[0]};

    always @* begin
        cap_mode    = 3'd0;
        state_known = 1'b0;
        if (loaded)
            for (int mode_index = 1; mode_index <= 7; mode_index++)
                if (!state_known && cells(c1) == code_c1[mode_index] && cells(c2) == code_c2[mode_index]) begin
                    cap_mode    = 3'(mode_index);
                    state_known = 1'b1;
                end
    end

    // Transfer
    // With the bias off nothing conducts. With no cell on, the driver and the bias still draw.
    function automatic real rapp(input real x, input real a_sat, input real p, input real e);
        real ratio;
        ratio = (x < 0.0 ? -x : x) / a_sat;
        return x * (1.0 + e * ratio * ratio / (1.0 + ratio * ratio)) / ((1.0 + ratio ** (2.0 * p)) ** (1.0 / (2.0 * p)));
    endfunction

    always @* begin
        real share, gain, linear;
        a_out   = 0.0;
        i_dd_ma = 0.0;
        if (bias_en && state_known) begin
            if (weight != 3'd0) begin
                share  = real'(weight) / real'(cap_mode);
                gain   = 10.0 ** (gain_db[cap_mode] / 20.0) * share;
                linear = gain * a_in;
                a_out  = rapp(linear, a_sat_v[cap_mode] * share, smoothness[cap_mode], expansion[cap_mode]);
            end
            i_dd_ma = i_fixed_ma + i_unit_ma * real'(weight)
                      + slope_ma_v[cap_mode] * (a_out < 0.0 ? -a_out : a_out);
        end
    end

endmodule
