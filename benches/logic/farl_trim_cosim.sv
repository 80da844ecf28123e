// farl_trim in one input and one output vector, as d_cosim takes it
`timescale 1ns / 1ps

module farl_trim_cosim (
    input  logic [3:0]  pins,
    output logic [11:0] codes
);

    farl_trim register (
        .rst_n    (pins[3]),
        .trim_clk (pins[2]),
        .trim_data(pins[1]),
        .trim_load(pins[0]),
        .span_code(codes[11:6]),
        .v0_code  (codes[5:0])
    );

endmodule
