// Reset, bare, short and long words, back-to-back loads, and no code move outside a load edge or reset

module farl_trim_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time HALF_PERIOD = 50;
    localparam time DRIVE = 25;
    localparam int WORD = 12;
    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam int SEED = 1729;

    // A code may settle this long after its load edge or the fall of rst_n, which covers the
    // kit's unit-delay cell models in the gate-level run.
    localparam realtime SETTLE = 5.0;

    logic       rst_n;
    logic       trim_clk = 1'b0;
    logic       trim_data = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] span_code;
    logic [5:0] v0_code;

    int checks = 0;
    int failures = 0;
    int loads = 0;
    int stray_moves = 0;
    string step = "power-up";
    bit watching = 1'b0;
    realtime last_load_edge = -1.0e9;
    realtime last_reset = -1.0e9;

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
    function automatic bit known(input logic [5:0] span, input logic [5:0] v0);
        return !$isunknown(span) && !$isunknown(v0);
    endfunction

    // Codes, and any move the watcher saw since the last call.
    task automatic check_codes(input logic [5:0] span, input logic [5:0] v0);
        check(known(span_code, v0_code),
              $sformatf("unknown output, span_code %b, v0_code %b", span_code, v0_code));
        check(span_code === span && v0_code === v0,
              $sformatf("span_code %b and v0_code %b, expected %b and %b", span_code, v0_code, span, v0));
        check(stray_moves == 0, $sformatf("%0d code moves away from a load edge or reset", stray_moves));
        stray_moves = 0;
    endtask

    // watch the outputs
    // A gate-level netlist can move its bits in several steps, so each stray move is counted here
    // and judged by the next check_codes, which keeps the number of checks fixed.
    always @(posedge trim_clk)
        if (trim_load === 1'b1)
            last_load_edge = $realtime;

    always @(negedge rst_n)
        last_reset = $realtime;

    always @(span_code or v0_code) begin
        if (watching && !(rst_n === 1'b0 || $realtime - last_load_edge <= SETTLE
                          || $realtime - last_reset <= SETTLE)) begin
            stray_moves++;
            $display("note: %t, %s: codes moved to %b and %b", $time, step, span_code, v0_code);
        end
        if (watching && !known(span_code, v0_code)) begin
            stray_moves++;
            $display("note: %t, %s: codes went unknown, %b and %b", $time, step, span_code, v0_code);
        end
    end

    // serial port
    // Each call starts at a falling trim_clk (or its idle slot) and drives the inputs a quarter
    // period later.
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

    task automatic shift_bits(input logic [31:0] bits, input int length);
        for (int index = length - 1; index >= 0; index--)
            clock_bit(bits[index], 1'b0);
    endtask

    task automatic load(input logic data);
        clock_bit(data, 1'b1);
        idle();
    endtask

    task automatic load_word(input logic [5:0] span, input logic [5:0] v0);
        shift_bits({span, v0}, WORD);
        load(1'b0);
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
        #10 watching = 1'b1;
        #185;
        check_codes(MID_SCALE, MID_SCALE);

        // reset holds against a full word and a load
        step = "clocks with rst_n low";
        shift_bits(12'hfff, WORD);
        load(1'b1);
        check_codes(MID_SCALE, MID_SCALE);

        step = "rst_n released";
        #DRIVE rst_n = 1'b1;
        #(2 * HALF_PERIOD - DRIVE);
        check_codes(MID_SCALE, MID_SCALE);

        // no word since reset, so the shift stage's mid-scale word stays in the codes
        step = "load straight after reset";
        load(1'b1);
        check_codes(MID_SCALE, MID_SCALE);

        step = "rst_n pulse between clocks";
        #DRIVE rst_n = 1'b0;
        #SETTLE check_codes(MID_SCALE, MID_SCALE);
        #(2 * HALF_PERIOD - SETTLE) rst_n = 1'b1;
        #(2 * HALF_PERIOD - DRIVE);
        check_codes(MID_SCALE, MID_SCALE);

        // patterns with trim_load low, outputs watched throughout
        step = "shifting with trim_load low";
        shift_bits(12'b111111_111111, WORD);
        shift_bits(12'b101010_101010, WORD);
        shift_bits(12'b010101_010101, WORD);
        shift_bits(12'b000000_000000, WORD);
        for (int count = 0; count < 200; count++)
            clock_bit(1'($urandom(seed)), 1'b0);
        idle();
        check_codes(MID_SCALE, MID_SCALE);

        step = "whole word";
        load_word(6'b011010, 6'b110001);
        check_codes(6'b011010, 6'b110001);

        // short words: a load after 11, 1 or no bits leaves the codes
        step = "eleven-bit word";
        shift_bits(12'b0101_0101_010, WORD - 1);
        load(1'b1);
        check_codes(6'b011010, 6'b110001);

        step = "one-bit word";
        shift_bits(1'b1, 1);
        load(1'b0);
        check_codes(6'b011010, 6'b110001);

        step = "second load edge";
        load(1'b1);
        check_codes(6'b011010, 6'b110001);

        // a short word does not count towards the next one
        step = "whole word after a short word";
        load_word(6'b100111, 6'b000110);
        check_codes(6'b100111, 6'b000110);

        // long words keep their last twelve bits
        step = "thirteen-bit word";
        shift_bits({1'b0, 6'b110100, 6'b001011}, WORD + 1);
        load(1'b0);
        check_codes(6'b110100, 6'b001011);

        step = "twenty-bit word";
        shift_bits({8'b1111_0000, 6'b000001, 6'b111110}, WORD + 8);
        load(1'b1);
        check_codes(6'b000001, 6'b111110);

        // back-to-back: load edge, the next word at once, load edge, no idle between them
        step = "back-to-back loads";
        shift_bits({6'b101100, 6'b010011}, WORD);
        clock_bit(1'b1, 1'b1);
        check_codes(6'b101100, 6'b010011);
        shift_bits({6'b001110, 6'b110010}, WORD);
        clock_bit(1'b0, 1'b1);
        clock_bit(1'b1, 1'b1);
        idle();
        check_codes(6'b001110, 6'b110010);

        // a loaded code gives way to reset in the middle of a word, and the word's tail is not taken
        step = "rst_n while shifting";
        shift_bits(12'b011011_100100, 7);
        #DRIVE trim_data = 1'b1;
        #(HALF_PERIOD - DRIVE) trim_clk = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #SETTLE check_codes(MID_SCALE, MID_SCALE);
        #(HALF_PERIOD / 2 - SETTLE) trim_clk = 1'b0;
        #DRIVE rst_n = 1'b1;
        #(2 * HALF_PERIOD - DRIVE);
        check_codes(MID_SCALE, MID_SCALE);

        step = "tail of a word cut by reset";
        shift_bits(12'b011011_100100, 5);
        load(1'b0);
        check_codes(MID_SCALE, MID_SCALE);

        step = "whole word after reset";
        load_word(6'b111111, 6'b000000);
        check_codes(6'b111111, 6'b000000);

        $display("RESULT farl_trim_reset_tb loads %0d checks %0d failures %0d", loads, checks, failures);
        $finish;
    end

endmodule
