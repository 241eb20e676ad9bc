// Sequencer for ngspice's d_cosim, with one input and one output vector (in = {fixed, en, clk}).

module sequencer_cosim (
    input  logic [2:0] in,
    output logic [6:0] t
);

    sequencer core (
        .clk  (in[0]),
        .en   (in[1]),
        .fixed(in[2]),
        .t    (t)
    );

endmodule
