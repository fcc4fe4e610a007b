// ----------------------------------------------------------------
// encoder_syntax_tb.sv
// Encoder testbench that does not compile
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_encoder_tb;

    initial begin
        $display("checks made: 1")
        $display("failures = 0");
        $finish;
    end

endmodule
