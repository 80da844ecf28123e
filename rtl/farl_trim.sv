// Trim register for the FARL reference: it holds the 6-bit span and V0 codes that set the two
// trim DACs. The column processor shifts a twelve-bit word in on trim_data, span MSB first and V0
// LSB last, and copies it to the codes with trim_load high on a further trim_clk edge. A load is
// taken only when a whole word has come in since the last load edge or reset, so a short word
// leaves the codes as they were. rst_n puts the codes and the shift stage at mid-scale (100000).

module farl_trim (
    input  logic       rst_n,
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    output logic [5:0] span_code,
    output logic [5:0] v0_code
);

    localparam int WORD = 12;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic [WORD-1:0] shift;
    logic [3:0]      count;
    logic            whole;

    // Bits since the last load edge or reset, held at WORD so that a long word still loads.
    assign whole = count == 4'(WORD);

    // serial port
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= {MID_SCALE, MID_SCALE};
            count <= '0;
        end else if (trim_load) begin
            count <= '0;
        end else begin
            shift <= {shift[WORD-2:0], trim_data};
            if (!whole)
                count <= count + 4'd1;
        end
    end

    // codes
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            span_code <= MID_SCALE;
            v0_code   <= MID_SCALE;
        end else if (trim_load && whole) begin
            span_code <= shift[11:6];
            v0_code   <= shift[5:0];
        end
    end

endmodule
