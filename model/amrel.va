// Behavioural model of AMREL for its ports, conversion gain and intercept.
`include "constants.vams"
`include "disciplines.vams"

module amrel_model(vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref;
    electrical mix;                                  // differential IF voltage at the quad collectors
    electrical lo_mid, lo_quad;                      // LO drive after each of its two poles

    // PORTS
    parameter real g_rf = 20m from (0:inf);          // differential, at the RF band
    parameter real c_rf = 0.0 from [0:inf);
    parameter real g_lo = 10m from (0:inf);
    parameter real c_lo = 0.0 from [0:inf);
    parameter real r_ref = 18k from (0:inf);         // iref pin level over the reference current
    parameter real i_supply = 10m from [0:inf);

    // LO LIMITER AND QUAD
    parameter real v_limit = 0.3 from (0:inf);       // limiter swing ahead of the poles, peak differential
    parameter real v_knee = 0.3 from (0:inf);
    parameter real lo_pole = 100G from (0:inf);      // Hz, two equal poles up to the quad bases
    parameter real v_switch = 0.15 from (0:inf);     // half width of the quad's linear steering range
    parameter real sharpness = 3.0 from (0:inf);     // rounding of the steering's ends

    // TRANSCONDUCTOR
    parameter real a1 = 10m;                         // A/V, magnitude at the RF band
    parameter real a3 = 0.0;                         // A/V^3
    parameter real a5 = 0.0;                         // A/V^5

    // LOAD AND IF FOLLOWERS
    parameter real r_load = 600 from (0:inf);        // differential
    parameter real c_load = 0.5p from [0:inf);
    parameter real gain_follower = 0.9 from (0:inf); // unloaded
    parameter real r_out = 100 from (0:inf);         // differential
    parameter real v_out = 1.0;                      // output common mode

    real v_rf, v_lo, v_quad, tau, ratio, i_gm, i_if;

    analog function real log_cosh;
        input y;
        real y;
        begin
            log_cosh = abs(y) + ln(1 + exp(-2 * abs(y))) - ln(2);
        end
    endfunction

    analog begin
        v_rf = V(rf_p, rf_n);
        v_lo = V(lo_p, lo_n);

        I(rf_p, rf_n) <+ g_rf * v_rf + c_rf * ddt(v_rf);
        I(lo_p, lo_n) <+ g_lo * v_lo + c_lo * ddt(v_lo);

        // LO limiter and its poles, on unit conductances
        tau = 1 / (2 * `M_PI * lo_pole);
        I(lo_mid, vss) <+ V(lo_mid, vss) - v_limit * tanh(v_lo / v_knee) + tau * ddt(V(lo_mid, vss));
        I(lo_quad, vss) <+ V(lo_quad, vss) - V(lo_mid, vss) + tau * ddt(V(lo_quad, vss));
        v_quad = V(lo_quad, vss);

        i_gm = a1 * v_rf + a3 * pow(v_rf, 3) + a5 * pow(v_rf, 5);
        ratio = v_quad / v_switch;
        i_if = i_gm * (log_cosh(sharpness * (ratio + 1)) - log_cosh(sharpness * (ratio - 1))) / (2 * sharpness);

        I(mix, vss) <+ -i_if + V(mix, vss) / r_load + c_load * ddt(V(mix, vss));

        I(if_p, vss) <+ (V(if_p, vss) - v_out - 0.5 * gain_follower * V(mix, vss)) / (0.5 * r_out);
        I(if_n, vss) <+ (V(if_n, vss) - v_out + 0.5 * gain_follower * V(mix, vss)) / (0.5 * r_out);

        I(iref, vss) <+ V(iref, vss) / r_ref;
        I(vdd, vss) <+ i_supply;
    end
endmodule
