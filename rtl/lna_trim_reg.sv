// LNA trim register
`timescale 1ns / 1ps

module lna_trim_reg (
    input  logic sclk,
    input  logic sdata,
    input  logic sload,
    input  logic rst_n,
    output logic b2,
    output logic b1,
    output logic b0
);
    localparam logic [2:0] MID_CODE = 3'd4;

    logic [2:0] shift;
    logic [2:0] code;

    // shift in on the serial clock, b2 first
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) shift <= MID_CODE;
        else        shift <= {shift[1:0], sdata};
    end

    // move the shifted code to the outputs on the load strobe
    always_ff @(posedge sload or negedge rst_n) begin
        if (!rst_n) code <= MID_CODE;
        else        code <= shift;
    end

    assign {b2, b1, b0} = code;
endmodule
