// Wraps the sequencer in one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [2:0] pins_in,         // {pd, rst_n, clk}
    output logic [0:0] pins_out         // force_on
);

    sequencer core (
        .clk(pins_in[0]),
        .rst_n(pins_in[1]),
        .pd(pins_in[2]),
        .force_on(pins_out[0])
    );

endmodule
