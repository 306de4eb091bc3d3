`timescale 1ns / 1ps

// d_cosim fills each vector from its leftmost bit, in the order of the instance's nodes.
// Its outputs read 0 until icarus first runs, so the two that are high in power-down leave here
// inverted and are inverted back at the instance, which puts the operating point in power-down.
module wake_sequencer_cosim (
    input  logic [0:1] inputs,
    output logic [0:4] outputs
);

    logic csa_rst;
    logic csa_clear;

    wake_sequencer sequencer (
        .clk      (inputs[0]),
        .en       (inputs[1]),
        .bias_on  (outputs[0]),
        .csa_rst  (csa_rst),
        .csa_clear(csa_clear),
        .boost    (outputs[3]),
        .ready    (outputs[4])
    );

    assign outputs[1] = ~csa_rst;
    assign outputs[2] = ~csa_clear;

endmodule
