// d_cosim ports, first node of each list is the MSB: ins = {mode[2:0], rst_n, clk}, outs = {bias_en, cell_en[2:0], c1[6:0], c2[6:0]}

module hoyden_pa_sequencer_cosim (
    input  logic [4:0]  ins,
    output logic [17:0] outs
);

    hoyden_pa_sequencer sequencer (
        .clk     (ins[0]),
        .rst_n   (ins[1]),
        .mode    (ins[4:2]),
        .bias_en (outs[17]),
        .cell_en (outs[16:14]),
        .c1      (outs[13:7]),
        .c2      (outs[6:0])
    );

endmodule
