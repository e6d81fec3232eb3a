// Trim register for d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector, so that the pin order in the deck is fixed
module lna_trim_cosim (
    input  logic [3:0] port_in,
    output logic [2:0] code
);
    lna_trim_reg register (
        .sclk (port_in[3]),
        .sdata(port_in[2]),
        .sload(port_in[1]),
        .rst_n(port_in[0]),
        .b2   (code[2]),
        .b1   (code[1]),
        .b0   (code[0])
    );
endmodule
