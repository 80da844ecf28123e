// FARL kernel-weight reference, DC behaviour for system simulation

`include "disciplines.vams"
`include "constants.vams"

module farl_model(vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318);
    inout vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318;
    electrical vdd, vss, w_p043, w_p039, w_p017, w_0, w_n097, w_n318;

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

    real dt, dv, span, v0;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        dv = V(vdd, vss) - vnom;
        span = s0 * (1 + a * dt + b * dt * dt) * (1 + p * dv);
        v0 = v00 * (1 + v0a * dt + v0b * dt * dt) * (1 + v0p * dv);

        I(w_p043, vss) <+ (V(w_p043, vss) - (v0 + r_p043 * span)) / ro_p043;
        I(w_p039, vss) <+ (V(w_p039, vss) - (v0 + r_p039 * span)) / ro_p039;
        I(w_p017, vss) <+ (V(w_p017, vss) - (v0 + r_p017 * span)) / ro_p017;
        I(w_0, vss) <+ (V(w_0, vss) - v0) / ro_0;
        I(w_n097, vss) <+ (V(w_n097, vss) - (v0 + r_n097 * span)) / ro_n097;
        I(w_n318, vss) <+ (V(w_n318, vss) - (v0 - span)) / ro_n318;

        I(vdd, vss) <+ idd0 + gdd * dv;
    end
endmodule
