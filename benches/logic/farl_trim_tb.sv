// Every span and V0 code loaded through the serial port, each followed by a short word that must be ignored

module farl_trim_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time HALF_PERIOD = 50;
    localparam time DRIVE = 25;
    localparam int WORD = 12;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       rst_n;
    logic       trim_clk = 1'b0;
    logic       trim_data = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] span_code;
    logic [5:0] v0_code;

    int checks = 0;
    int failures = 0;
    int words = 0;
    int loads = 0;

    farl_trim dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t, word %0d: %s", $time, words, what);
        end
    endtask

    // serial port
    // Each call starts at a falling trim_clk (or its idle slot) and drives the inputs a quarter
    // period later, so a slip to either clock edge shows in the codes.
    task automatic clock_bit(input logic data, input logic load);
        #DRIVE;
        trim_data = data;
        trim_load = load;
        if (load)
            loads++;
        #(HALF_PERIOD - DRIVE) trim_clk = 1'b1;
        #HALF_PERIOD trim_clk = 1'b0;
    endtask

    task automatic idle();
        #DRIVE;
        trim_data = 1'b0;
        trim_load = 1'b0;
        #(2 * HALF_PERIOD - DRIVE);
    endtask

    task automatic load_codes(input logic [5:0] span, input logic [5:0] v0);
        logic [WORD-1:0] word;
        logic [5:0] span_before, v0_before;
        int short_bits;

        word = {span, v0};
        span_before = span_code;
        v0_before = v0_code;
        for (int index = WORD - 1; index >= 0; index--)
            clock_bit(word[index], 1'b0);
        check(span_code === span_before && v0_code === v0_before,
              $sformatf("codes moved while shifting: span %b, V0 %b, held %b and %b",
                        span_code, v0_code, span_before, v0_before));

        // trim_data is set against the last bit so that a shift on the load edge would show
        clock_bit(~word[0], 1'b1);
        idle();
        words++;
        check(span_code === span, $sformatf("span_code %b, sent %b", span_code, span));
        check(v0_code === v0, $sformatf("v0_code %b, sent %b", v0_code, v0));

        // A short word of the complement bits, 1 to 11 of them, then a load that must be ignored.
        short_bits = 1 + (words % (WORD - 1));
        for (int index = 0; index < short_bits; index++)
            clock_bit(~word[index % WORD], 1'b0);
        clock_bit(1'b1, 1'b1);
        idle();
        check(span_code === span && v0_code === v0,
              $sformatf("load after %0d bits gave span %b and V0 %b, kept %b and %b",
                        short_bits, span_code, v0_code, span, v0));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // rst_n starts unknown and falls at 5 ns, so the flops see an edge. A level set at time
        // zero can race the always_ff and leave the codes unknown in simulation alone.
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #220 rst_n = 1'b1;
        #75;
        check(span_code === MID_SCALE && v0_code === MID_SCALE,
              $sformatf("after reset span_code %b and v0_code %b, not mid-scale", span_code, v0_code));

        // every span code with V0 at mid-scale
        for (int code = 0; code < 64; code++)
            load_codes(6'(code), MID_SCALE);

        // every V0 code with span at mid-scale
        for (int code = 0; code < 64; code++)
            load_codes(MID_SCALE, 6'(code));

        // both moving, V0 at the span's complement
        for (int code = 0; code < 64; code++)
            load_codes(6'(code), 6'(63 - code));

        $display("RESULT farl_trim_tb words %0d loads %0d checks %0d failures %0d", words, loads, checks, failures);
        $finish;
    end

endmodule
