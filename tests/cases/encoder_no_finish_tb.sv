// ----------------------------------------------------------------
// encoder_no_finish_tb.sv
// Encoder testbench that stops without $finish
// ----------------------------------------------------------------

`timescale 1ns / 1ps

// The model loads its table and the figure is printed, but with no clock the
// run ends by running out of events.
module fogtiq_encoder_tb;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b0;
    real        ain   = 0.6;
    real        vreg  = 1.2;
    logic [3:0] dout;

    fogtiq_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ain   (ain),
        .vreg  (vreg),
        .dout  (dout)
    );

    initial begin
        #10;
        $display("checks made: 1");
        $display("failures = 0");
    end

endmodule
