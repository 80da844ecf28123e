// Every span and V0 code loaded through the serial port, register and taps checked

module farl_trim_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real SPAN_MID_MV = 403.3;
    localparam real V0_MID_MV = 902.1;
    localparam real SPAN_STEP_PCT = 0.2698;
    localparam real V0_STEP_PCT = 0.1956;
    localparam real TOLERANCE_PCT = 1e-9;
    localparam time HALF_PERIOD = 50;

    logic       rst_n;
    logic       trim_clk = 1'b0;
    logic       trim_data = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] span_code;
    logic [4:0] v0_code;

    real span_mv, w_p043_mv, w_p039_mv, w_p017_mv, w_0_mv, w_n097_mv, w_n318_mv;

    int checks = 0;
    int failures = 0;
    int loads = 0;

    farl_trim dut (.*);

    farl_taps_model #(.SPAN_MID_MV(SPAN_MID_MV), .V0_MID_MV(V0_MID_MV)) taps (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t, load %0d: %s", $time, loads, what);
        end
    endtask

    // serial port
    // trim_data and trim_load change on the falling edge, half a period from either rising edge
    task automatic clock_bit(input logic data, input logic load);
        trim_data = data;
        trim_load = load;
        #HALF_PERIOD trim_clk = 1'b1;
        #HALF_PERIOD trim_clk = 1'b0;
    endtask

    task automatic load_codes(input logic [4:0] span, input logic [4:0] v0);
        logic [9:0] word;
        logic [4:0] span_before, v0_before;

        word = {span, v0};
        span_before = span_code;
        v0_before = v0_code;
        for (int index = 9; index >= 0; index--)
            clock_bit(word[index], 1'b0);
        check(span_code === span_before && v0_code === v0_before,
              $sformatf("codes moved while shifting: span %b, V0 %b, held %b and %b",
                        span_code, v0_code, span_before, v0_before));

        // trim_data is set against the last bit so that a shift during the load would show
        clock_bit(~word[0], 1'b1);
        trim_load = 1'b0;
        trim_data = 1'b0;
        loads++;
        #HALF_PERIOD;
        check_load(span, v0);

        // the shift register holds during a load, so a second one gives the same codes
        clock_bit(word[0], 1'b1);
        trim_load = 1'b0;
        #HALF_PERIOD;
        check(span_code === span && v0_code === v0,
              $sformatf("second load gave span %b and V0 %b, sent %b and %b", span_code, v0_code, span, v0));
    endtask

    // register and taps after a load
    task automatic check_load(input logic [4:0] span, input logic [4:0] v0);
        real span_pct, v0_pct, expected_span_pct, expected_v0_pct;

        check(span_code === span, $sformatf("span_code %b, sent %b", span_code, span));
        check(v0_code === v0, $sformatf("v0_code %b, sent %b", v0_code, v0));

        span_pct = 100.0 * (span_mv / SPAN_MID_MV - 1.0);
        v0_pct = 100.0 * (w_0_mv / V0_MID_MV - 1.0);
        expected_span_pct = SPAN_STEP_PCT * ($itor(span) - 16.0);
        expected_v0_pct = V0_STEP_PCT * ($itor(v0) - 16.0);

        // written as "within" so that a NaN tap fails
        check((span_pct - expected_span_pct) <= TOLERANCE_PCT && (expected_span_pct - span_pct) <= TOLERANCE_PCT,
              $sformatf("span %.4f mV is %+.4f %% of mid-scale, code %b gives %+.4f %%",
                        span_mv, span_pct, span, expected_span_pct));
        check((v0_pct - expected_v0_pct) <= TOLERANCE_PCT && (expected_v0_pct - v0_pct) <= TOLERANCE_PCT,
              $sformatf("V0 %.4f mV is %+.4f %% of mid-scale, code %b gives %+.4f %%",
                        w_0_mv, v0_pct, v0, expected_v0_pct));
        check(w_p043_mv > w_p039_mv && w_p039_mv > w_p017_mv && w_p017_mv > w_0_mv
              && w_0_mv > w_n097_mv && w_n097_mv > w_n318_mv,
              $sformatf("taps out of order: %.3f %.3f %.3f %.3f %.3f %.3f mV",
                        w_p043_mv, w_p039_mv, w_p017_mv, w_0_mv, w_n097_mv, w_n318_mv));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // rst_n starts unknown and falls at 5 ns, so the flops see an edge. A level set at time
        // zero can race the always_ff and leave the codes unknown in simulation alone.
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #195 rst_n = 1'b1;
        #100;
        check(span_code === 5'b10000 && v0_code === 5'b10000,
              $sformatf("after reset span_code %b and v0_code %b, not mid-scale", span_code, v0_code));

        // every span code with V0 at mid-scale
        for (int code = 0; code < 32; code++)
            load_codes(5'(code), 5'b10000);

        // every V0 code with span at mid-scale
        for (int code = 0; code < 32; code++)
            load_codes(5'b10000, 5'(code));

        // both moving, V0 at the span's complement
        for (int code = 0; code < 32; code++)
            load_codes(5'(code), 5'(31 - code));

        $display("RESULT farl_trim_tb loads %0d checks %0d failures %0d", loads, checks, failures);
        $finish;
    end

endmodule
