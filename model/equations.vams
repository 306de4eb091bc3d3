        // operating levels
        supply = V(vdd, vss);
        vin_rest = supply - vsg_in;
        csa_rest = vin_rest - vgs_rest;

        // supply, and the bias pin as its diode's resistance
        I(vdd, vss) <+ on * i_active + (1 - on) * i_down;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;

        // input clamp to vdd, which holds the input at the rail in power-down
        I(in, vdd) <+ i_clamp * (limexp(V(in, vdd) / $vt) - 1);
        I(in, vss) <+ c_gb * ddt(V(in, vss));

        // amplifier: transconductance into the miller integrator, which slews at i_max / c_out, and
        // an output stage that follows it
        I(miller, vss) <+ c_out * ddt(V(miller, vss));
        I(miller, vss) <+ on * i_max * tanh(gm * (V(in, vss) - vin_rest) / i_max);
        I(miller, vss) <+ (on * gm / gain_dc + 1e-12) * (V(miller, vss) - csa_rest);
        I(csa, vss) <+ (V(csa, vss) - V(miller, vss)) / r_csa;

        // feedback capacitor
        vfb = V(in, csa);
        x = (vfb - v_k) / s_k;
        softplus = x > 30 ? x : ln(1 + exp(x));
        I(in, csa) <+ ddt(cf0 * vfb + c_inv * s_k * softplus);

        // reset switches
        I(in, csa) <+ V(in, csa) * (rst / r_rst + clear / r_clear);

        // krummenacher: fast pair, m4 diode on c_k, m3 = n_k x m4
        error = csa_rest - V(csa, vss);
        i_m4 = i_4s * limexp(V(slow, vss) / n_ut4);
        i_tail = i_k0 + k_tail * i_m4;
        i_fast = on * i_tail * tanh(error / v_lin);
        I(in, vss) <+ on * n_k * i_m4;
        I(slow, vss) <+ c_k * ddt(V(slow, vss));
        I(slow, vss) <+ on * (1 - boost_on) * (i_m4 - i_fast);
        I(slow, vss) <+ 1e-15 * (V(slow, vss) - v_hold);

        // the pair and the discharge pair reach the input through nA mirrors, which lag by tau_krum
        i_sink = i_fast + on * i_dis / (1 + limexp(-(error - v_dis) / n_ut_dis));
        I(lag, vss) <+ tau_krum * ddt(V(lag, vss)) + V(lag, vss) - i_sink / 1e-9;
        I(in, vss) <+ 1e-9 * V(lag, vss);

        // boost ota during wake-up
        I(in, vss) <+ on * boost_on * i_boost * tanh(error / v_boost);

        // shaper: a differentiator whose first stage slews, then two second-order sections for the
        // integrators and their otas, and the gain, on a baseline that follows the bias
        I(lowpass, vss) <+ tau_d * ddt(V(lowpass, vss)) + V(lowpass, vss) - V(csa, vss);
        I(stage, vss) <+ tau_stage * ddt(V(stage, vss))
            - slew_rate * tau_stage * tanh((V(csa, lowpass) - V(stage, vss)) / (slew_rate * tau_stage));
        I(first_rate, vss) <+ tau_0 * ddt(V(first_rate, vss)) - (V(stage, vss) - V(first, vss) - V(first_rate, vss) / q_factor);
        I(first, vss) <+ tau_0 * ddt(V(first, vss)) - V(first_rate, vss);
        I(second_rate, vss) <+ tau_0 * ddt(V(second_rate, vss)) - (V(first, vss) - V(second, vss) - V(second_rate, vss) / q_factor);
        I(second, vss) <+ tau_0 * ddt(V(second, vss)) - V(second_rate, vss);
        I(base, vss) <+ tau_base * ddt(V(base, vss)) + V(base, vss) - on * base_frac * supply;
        shaped = V(base, vss) - on * gain * V(second, vss);

        // output stage with soft limits at its floor and ceiling
        ceiling = supply - v_ceiling;
        a = (shaped - v_floor) / 0.02;
        b = (shaped - ceiling) / 0.02;
        limited = v_floor + 0.02 * ((a > 30 ? a : ln(1 + exp(a))) - (b > 30 ? b : ln(1 + exp(b))));
        I(out, vss) <+ (V(out, vss) - on * limited) / r_out;
