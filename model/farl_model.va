// FARL kernel-weight reference, DC behaviour for system simulation

`include "disciplines.vams"
`include "constants.vams"

module farl_model(vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318, en,
                  span_b5, span_b4, span_b3, span_b2, span_b1, span_b0, v0_b5, v0_b4, v0_b3, v0_b2, v0_b1, v0_b0);
    inout vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318;
    input en, span_b5, span_b4, span_b3, span_b2, span_b1, span_b0, v0_b5, v0_b4, v0_b3, v0_b2, v0_b1, v0_b0;
    electrical vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318;
    electrical en, span_b5, span_b4, span_b3, span_b2, span_b1, span_b0, v0_b5, v0_b4, v0_b3, v0_b2, v0_b1, v0_b0;

    // span (w_0 - w_n318) against temperature and supply
    parameter real s0 = 0.4 from (0:inf);
    parameter real a = 0.0;
    parameter real b = 0.0;
    parameter real p = 0.0;

    // V0 (w_0) against temperature and supply
    parameter real v00 = 0.9 from (0:inf);
    parameter real v0a = 0.0;
    parameter real v0b = 0.0;
    parameter real v0p = 0.0;

    // trim, relative change a code step from mid-scale (32)
    parameter real ks = 0.0;
    parameter real kv = 0.0;

    // tap ratios, (v_tap - v_w_0) / span
    parameter real r_p043 = 0.043079 / 0.318310;
    parameter real r_p039 = 0.039193 / 0.318310;
    parameter real r_p017 = 0.017490 / 0.318310;
    parameter real r_n097 = -0.096532 / 0.318310;

    // output resistances
    parameter real ro_p043 = 25e3 from (0:inf);
    parameter real ro_p039 = 25e3 from (0:inf);
    parameter real ro_p017 = 20e3 from (0:inf);
    parameter real ro_0 = 10 from (0:inf);
    parameter real ro_n097 = 50e3 from (0:inf);
    parameter real ro_n318 = 150e3 from (0:inf);

    // supply current, at 1.8 V and its slope
    parameter real idd0 = 66e-6;
    parameter real gdd = 0.0;

    parameter real tnom = 27.0;
    parameter real vnom = 1.8;

    // width of a pin's threshold at half the supply
    parameter real vlogic = 0.02 from (0:inf);

    real dt, dv, half, on, span_code, v0_code, span, v0;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = V(vdd, vss) - vnom;
        half = 0.5 * V(vdd, vss);

        // en low pulls every tap to vss and draws no supply current
        on = level(V(en, vss), half, vlogic);
        span_code = 32 * level(V(span_b5, vss), half, vlogic)
                  + 16 * level(V(span_b4, vss), half, vlogic) + 8 * level(V(span_b3, vss), half, vlogic)
                  + 4 * level(V(span_b2, vss), half, vlogic) + 2 * level(V(span_b1, vss), half, vlogic)
                  + level(V(span_b0, vss), half, vlogic);
        v0_code = 32 * level(V(v0_b5, vss), half, vlogic)
                + 16 * level(V(v0_b4, vss), half, vlogic) + 8 * level(V(v0_b3, vss), half, vlogic)
                + 4 * level(V(v0_b2, vss), half, vlogic) + 2 * level(V(v0_b1, vss), half, vlogic)
                + level(V(v0_b0, vss), half, vlogic);

        span = on * s0 * (1 + a * dt + b * dt * dt) * (1 + p * dv) * (1 + ks * (span_code - 32));
        v0 = on * v00 * (1 + v0a * dt + v0b * dt * dt) * (1 + v0p * dv) * (1 + kv * (v0_code - 32));

        I(w_p043, vss) <+ (V(w_p043, vss) - (v0 + r_p043 * span)) / ro_p043;
        I(w_p039, vss) <+ (V(w_p039, vss) - (v0 + r_p039 * span)) / ro_p039;
        I(w_p017, vss) <+ (V(w_p017, vss) - (v0 + r_p017 * span)) / ro_p017;
        I(w_0, vss) <+ (V(w_0, vss) - v0) / ro_0;
        I(w_n097, vss) <+ (V(w_n097, vss) - (v0 + r_n097 * span)) / ro_n097;
        I(w_n318, vss) <+ (V(w_n318, vss) - (v0 - span)) / ro_n318;

        I(vdd, vss) <+ on * (idd0 + gdd * dv);
    end
endmodule
