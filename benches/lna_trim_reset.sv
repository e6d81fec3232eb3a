// Trim register reset test
`timescale 1ns / 1ps

module lna_trim_reset;
    logic sclk, sdata, sload, rst_n;
    logic b2, b1, b0;
    int unknown_outputs = 0;

    lna_trim_reg dut (.*);

    task automatic count_unknown(input string when);
        logic [2:0] code;
        code = {b2, b1, b0};
        foreach (code[index])
            if ($isunknown(code[index])) unknown_outputs++;
        $display("%s: outputs %b", when, code);
    endtask

    initial begin
        // Assert reset with every other input still unknown
        sclk = 1'bx;
        sdata = 1'bx;
        sload = 1'bx;
        rst_n = 1'b0;
        #10 count_unknown("in reset, other inputs unknown");

        // Settle the port, then release reset
        sclk = 1'b0;
        sload = 1'b0;
        sdata = 1'b0;
        #10 rst_n = 1'b1;
        #10 count_unknown("after reset");

        // Strobe without shifting, so the outputs take the reset shift register
        sload = 1'b1;
        #10 sload = 1'b0;
        #10 count_unknown("after a strobe with no shift");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
