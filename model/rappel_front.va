`include "disciplines.vams"
`include "constants.vams"

// the macro with its sequencer: phases follow a count of clock periods while en is high
module rappel_front(in, out, ibias, clk, en, ready, vdd, vss);
    inout in, out, ibias, clk, en, ready, vdd, vss;
    electrical in, out, ibias, clk, en, ready, vdd, vss;

`include "parameters.vams"

    // sequencer counts, as in the rtl
    parameter integer sync_cycles = 2 from [1:inf);
    parameter integer clear_cycles = 20 from [1:inf);
    parameter integer reset_cycles = 60 from [1:inf);
    parameter integer boost_cycles = 60 from [1:inf);
    parameter integer ready_cycles = 60 from [1:inf);
    parameter real r_ready = 3e3 from (0:inf);

    parameter real tau_follow = 2e-9 from (0:inf);

    electrical periods, follow;

    real supply, vin_rest, csa_rest, on, rst, clear, boost_on, enabled, count, done, lag_clk;
    real vfb, x, softplus, error, i_m4, i_tail, i_fast, i_sink, shaped, ceiling, a, b, limited;

    analog function real after;
        input count, edges;
        real count, edges;
        // rising edge n takes the count from n - 1 to n - 0.5
        after = 0.5 * (1 + tanh((count - edges + 0.75) / 0.05));
    endfunction

    analog begin
        // period count: a 2 ns follower of clk lags each edge by tau_follow times the swing, so the
        // lag's magnitude integrates to half a period per edge; en low clears the count within ns
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.05));
        I(follow, vss) <+ tau_follow * ddt(V(follow, vss)) + V(follow, vss) - V(clk, vss);
        lag_clk = V(clk, follow);
        I(periods, vss) <+ 1e-12 * ddt(V(periods, vss));
        I(periods, vss) <+ -1e-12 * enabled * (sqrt(lag_clk * lag_clk + 1e-6) - 1e-3) / (2 * tau_follow * max(V(vdd, vss), 0.5));
        I(periods, vss) <+ (1 - enabled) * V(periods, vss) / 100;
        count = V(periods, vss);

        // phases
        on = after(count, sync_cycles);
        clear = 1 - after(count, sync_cycles + clear_cycles);
        rst = 1 - after(count, sync_cycles + reset_cycles);
        boost_on = on * (1 - rst) * (1 - after(count, sync_cycles + reset_cycles + boost_cycles));
        done = after(count, sync_cycles + reset_cycles + boost_cycles + ready_cycles);
        I(ready, vss) <+ (V(ready, vss) - done * V(vdd, vss)) / r_ready;

`include "equations.vams"
    end
endmodule
