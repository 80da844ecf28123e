// Reset and hold: mid-scale codes from rst_n, nothing unknown, no output move with trim_load low

module farl_trim_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time HALF_PERIOD = 50;
    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam int SEED = 1729;

    logic       rst_n;
    logic       trim_clk = 1'b0;
    logic       trim_data = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] span_code;
    logic [4:0] v0_code;

    int checks = 0;
    int failures = 0;
    string step = "power-up";
    bit reset_seen = 1'b0;
    realtime last_load_edge = -1.0;

    farl_trim dut (.*);

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t, %s: %s", $time, step, what);
        end
    endtask

    // Icarus 13 gives 1 for $isunknown of a concatenation of two variables, known or not, so we
    // test each code alone.
    function automatic bit known(input logic [4:0] span, input logic [4:0] v0);
        return !$isunknown(span) && !$isunknown(v0);
    endfunction

    task automatic check_codes(input logic [4:0] span, input logic [4:0] v0);
        check(known(span_code, v0_code),
              $sformatf("unknown output, span_code %b, v0_code %b", span_code, v0_code));
        check(span_code === span && v0_code === v0,
              $sformatf("span_code %b and v0_code %b, expected %b and %b", span_code, v0_code, span, v0));
    endtask

    // watch the outputs
    // The codes may move only at a rising trim_clk with trim_load high, or while rst_n is low.
    always @(posedge trim_clk)
        if (trim_load === 1'b1)
            last_load_edge = $realtime;

    always @(span_code or v0_code) begin
        if (reset_seen) begin
            check(known(span_code, v0_code),
                  $sformatf("output went unknown, span_code %b, v0_code %b", span_code, v0_code));
            check(rst_n === 1'b0 || $realtime == last_load_edge,
                  $sformatf("output moved to span_code %b, v0_code %b with no load", span_code, v0_code));
        end
    end

    // serial port
    task automatic clock_bit(input logic data, input logic load);
        trim_data = data;
        trim_load = load;
        #HALF_PERIOD trim_clk = 1'b1;
        #HALF_PERIOD trim_clk = 1'b0;
    endtask

    task automatic shift_word(input logic [9:0] word);
        for (int index = 9; index >= 0; index--)
            clock_bit(word[index], 1'b0);
    endtask

    task automatic load_codes(input logic [4:0] span, input logic [4:0] v0);
        shift_word({span, v0});
        clock_bit(1'b0, 1'b1);
        trim_load = 1'b0;
    endtask

    initial begin
        int seed;
        seed = SEED;
        $timeformat(-9, 0, " ns", 0);

        // power-up with the serial port idle
        // rst_n starts unknown and falls at 5 ns, so the flops see an edge. A level set at time
        // zero can race the always_ff and leave the codes unknown in simulation alone.
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #1 reset_seen = 1'b1;
        #94;
        check_codes(MID_SCALE, MID_SCALE);

        // reset holds against a full word and a load
        step = "clocks with rst_n low";
        shift_word(10'b11111_11111);
        clock_bit(1'b1, 1'b1);
        trim_load = 1'b0;
        check_codes(MID_SCALE, MID_SCALE);

        step = "rst_n released";
        #25 rst_n = 1'b1;
        #75;
        check_codes(MID_SCALE, MID_SCALE);

        // reset cleared the shift register, so a bare load gives zeros
        step = "load straight after reset";
        clock_bit(1'b0, 1'b1);
        trim_load = 1'b0;
        check_codes(5'b00000, 5'b00000);

        step = "rst_n pulse between clocks";
        #25 rst_n = 1'b0;
        #1 check_codes(MID_SCALE, MID_SCALE);
        #99 rst_n = 1'b1;
        #100;
        check_codes(MID_SCALE, MID_SCALE);

        // patterns with trim_load low, outputs watched throughout
        step = "shifting with trim_load low";
        shift_word(10'b11111_11111);
        shift_word(10'b10101_01010);
        shift_word(10'b01010_10101);
        shift_word(10'b00000_00000);
        for (int count = 0; count < 200; count++)
            clock_bit(1'($urandom(seed)), 1'b0);
        check_codes(MID_SCALE, MID_SCALE);

        // a loaded code gives way to reset in the middle of a word
        step = "load before reset";
        load_codes(5'b01101, 5'b11000);
        check_codes(5'b01101, 5'b11000);

        step = "rst_n while shifting";
        shift_word(10'b10110_00101);
        trim_data = 1'b1;
        #HALF_PERIOD trim_clk = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 check_codes(MID_SCALE, MID_SCALE);
        #(HALF_PERIOD / 2 - 1) trim_clk = 1'b0;
        #HALF_PERIOD rst_n = 1'b1;
        #HALF_PERIOD;
        check_codes(MID_SCALE, MID_SCALE);

        step = "load after reset while shifting";
        clock_bit(1'b0, 1'b1);
        trim_load = 1'b0;
        check_codes(5'b00000, 5'b00000);

        $display("RESULT farl_trim_reset_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
