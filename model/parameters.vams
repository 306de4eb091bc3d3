    // defaults: agree's fit at tt where it fits a parameter, the schematic's design values elsewhere

    // supply and bias
    parameter real i_active = 0.93e-3 from [0:inf);
    parameter real i_down = 0.4e-6 from [0:inf);
    parameter real r_bias = 60e3 from (0:inf);

    // input and rest
    parameter real vsg_in = 0.456;
    parameter real vgs_rest = -0.0814;
    parameter real c_gb = 1.58e-12 from [0:inf);
    parameter real i_clamp = 2e-12 from (0:inf);

    // amplifier
    parameter real gm = 4.21e-3 from (0:inf);
    parameter real i_max = 105e-6 from (0:inf);
    parameter real c_out = 25e-12 from (0:inf);
    parameter real gain_dc = 1e4 from (1:inf);
    parameter real r_csa = 200 from (0:inf);

    // feedback capacitor, q(v) = cf0 v + c_inv s_k ln(1 + exp((v - v_k) / s_k))
    parameter real cf0 = 0.146e-12 from (0:inf);
    parameter real c_inv = 9.66e-12 from [0:inf);
    parameter real v_k = 0.576;
    parameter real s_k = 0.0924 from (0:inf);

    // reset
    parameter real r_rst = 100e3 from (0:inf);
    parameter real r_clear = 10e3 from (0:inf);

    // krummenacher
    parameter real i_k0 = 0.115e-9 from (0:inf);
    parameter real k_tail = 2 from [0:inf);
    parameter real v_lin = 40e-3 from (0:inf);
    parameter real n_k = 40 from (0:inf);
    parameter real c_k = 75e-12 from (0:inf);
    parameter real i_4s = 2.6e-14 from (0:inf);
    parameter real n_ut4 = 38e-3 from (0:inf);
    parameter real v_hold = 0.26;
    parameter real i_dis = 63.8e-9 from [0:inf);
    parameter real v_dis = 0.328;
    parameter real n_ut_dis = 36e-3 from (0:inf);
    parameter real tau_krum = 1e-6 from (0:inf);
    parameter real i_boost = 10e-9 from [0:inf);
    parameter real v_boost = 20e-3 from (0:inf);

    // shaper
    parameter real gain = 3.41;
    parameter real tau_d = 0.328e-6 from (0:inf);
    parameter real tau_0 = 0.157e-6 from (0:inf);
    parameter real q_factor = 0.570 from (0:inf);
    parameter real slew_rate = 2.15e6 from (0:inf);
    parameter real tau_stage = 10e-9 from (0:inf);
    parameter real base_frac = 0.173 from [0:1];
    parameter real tau_base = 1.9e-6 from (0:inf);
    parameter real v_floor = 0.05 from [0:inf);
    parameter real v_ceiling = 0.2 from [0:inf);
    parameter real r_out = 100 from (0:inf);

    electrical miller, csa, slow, lag, lowpass, stage, first, first_rate, second, second_rate, base;
