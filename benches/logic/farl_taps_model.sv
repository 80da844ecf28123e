// Behavioural taps of the trimmed reference, linear in both codes

module farl_taps_model #(
    parameter real SPAN_MID_MV = 403.3,
    parameter real V0_MID_MV = 902.1,
    parameter real SPAN_STEP = 0.002698,
    parameter real V0_STEP = 0.001956
) (
    input  logic [4:0] span_code,
    input  logic [4:0] v0_code,
    output real        span_mv,
    output real        w_p043_mv,
    output real        w_p039_mv,
    output real        w_p017_mv,
    output real        w_0_mv,
    output real        w_n097_mv,
    output real        w_n318_mv
);

    // each tap's weight over w_n318's, so w_n318 sits one span below w_0
    localparam real FULL = 0.318310;

    // An unknown code gives NaN taps, so any check against a number fails.
    localparam real UNKNOWN = 0.0 / 0.0;

    assign span_mv = $isunknown(span_code) ? UNKNOWN
                   : SPAN_MID_MV * (1.0 + SPAN_STEP * ($itor(span_code) - 16.0));
    assign w_0_mv = $isunknown(v0_code) ? UNKNOWN
                  : V0_MID_MV * (1.0 + V0_STEP * ($itor(v0_code) - 16.0));

    assign w_p043_mv = w_0_mv + span_mv * 0.043079 / FULL;
    assign w_p039_mv = w_0_mv + span_mv * 0.039193 / FULL;
    assign w_p017_mv = w_0_mv + span_mv * 0.017490 / FULL;
    assign w_n097_mv = w_0_mv - span_mv * 0.096532 / FULL;
    assign w_n318_mv = w_0_mv - span_mv;

endmodule
