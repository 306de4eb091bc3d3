`include "disciplines.vams"
`include "constants.vams"

// the channel's analog part, driven by the sequencer's outputs
module rappel_channel(in, out, ibias, bias_on, csa_rst, csa_clear, boost, vdd, vss);
    inout in, out, ibias, bias_on, csa_rst, csa_clear, boost, vdd, vss;
    electrical in, out, ibias, bias_on, csa_rst, csa_clear, boost, vdd, vss;

`include "parameters.vams"

    real supply, vin_rest, csa_rest, on, rst, clear, boost_on;
    real vfb, x, softplus, error, i_m4, i_tail, i_fast, i_sink, shaped, ceiling, a, b, limited;

    analog begin
        // logic levels at half the supply
        on = 0.5 * (1 + tanh((V(bias_on, vss) - 0.5 * V(vdd, vss)) / 0.05));
        rst = 0.5 * (1 + tanh((V(csa_rst, vss) - 0.5 * V(vdd, vss)) / 0.05));
        clear = 0.5 * (1 + tanh((V(csa_clear, vss) - 0.5 * V(vdd, vss)) / 0.05));
        boost_on = 0.5 * (1 + tanh((V(boost, vss) - 0.5 * V(vdd, vss)) / 0.05));

`include "equations.vams"
    end
endmodule
