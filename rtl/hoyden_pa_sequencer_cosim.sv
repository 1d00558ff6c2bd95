// d_cosim ports, first node of each list is the MSB: ins = {mode[2:0], rst_n, clk}, outs = {bias_en, cell_en[2:0], c1[2:0], c2[2:0]}

module hoyden_pa_sequencer_cosim (
    input  logic [4:0] ins,
    output logic [9:0] outs
);

    hoyden_pa_sequencer sequencer (
        .clk     (ins[0]),
        .rst_n   (ins[1]),
        .mode    (ins[4:2]),
        .bias_en (outs[9]),
        .cell_en (outs[8:6]),
        .c1      (outs[5:3]),
        .c2      (outs[2:0])
    );

endmodule
