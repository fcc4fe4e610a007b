// ----------------------------------------------------------------
// fogtiq_encoder_cosim.sv
// Single-vector wrapper of the encoder for d_cosim
// ----------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's co-simulation maps ports by position, so the encoder is seen
// through one input vector {en, rst_n, clk, t15 .. t01} and one output vector.
module fogtiq_encoder_cosim (
    input  logic [17:0] inputs,
    output logic [3:0]  outputs
);

    fogtiq_encoder encoder (
        .clk   (inputs[15]),
        .rst_n (inputs[16]),
        .en    (inputs[17]),
        .t     (inputs[14:0]),
        .dout  (outputs)
    );

endmodule
