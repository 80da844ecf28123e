// Trim register for the FARL reference: it holds the 5-bit span and V0 codes that set the two
// trim DACs. The column processor shifts ten bits in on trim_data, span MSB first and V0 LSB last,
// and copies them to the codes with trim_load high on a further trim_clk edge. rst_n sets both
// codes to mid-scale (10000), which gives the untrimmed circuit.

module farl_trim (
    input  logic       rst_n,
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    output logic [4:0] span_code,
    output logic [4:0] v0_code
);

    localparam logic [4:0] MID_SCALE = 5'b10000;

    logic [9:0] shift;

    // serial port
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else if (!trim_load)
            shift <= {shift[8:0], trim_data};
    end

    // codes
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            span_code <= MID_SCALE;
            v0_code   <= MID_SCALE;
        end else if (trim_load) begin
            span_code <= shift[9:5];
            v0_code   <= shift[4:0];
        end
    end

endmodule
