// ----------------------------------------------------------------
// fogtiq_encoder.sv
// Bubble correction, XOR encoder and output register
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [15:1] t,
    output logic [3:0]  dout
);

    // ---------------------------------------------------------------- bubble correction
    // t_00 = 1 and t_16 = 0 close the thermometer code at both ends.

    logic [16:0] padded;
    logic [15:1] c;

    assign padded = {1'b0, t, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            c[k] = (padded[k - 1] & padded[k]) | (padded[k] & padded[k + 1]) | (padded[k - 1] & padded[k + 1]);
        end
    end

    // ---------------------------------------------------------------- xor encoder

    logic [3:0] code;

    assign code[3] = c[8];
    assign code[2] = c[4] ^ c[8] ^ c[12];
    assign code[1] = code[2] ^ c[2] ^ c[6] ^ c[10] ^ c[14];
    assign code[0] = code[1] ^ c[1] ^ c[3] ^ c[5] ^ c[7] ^ c[9] ^ c[11] ^ c[13] ^ c[15];

    // ---------------------------------------------------------------- output register
    // Captured on the falling clk edge, when t has been stable since the
    // sense amplifiers decided and stays so until the next decision. clk is
    // the clock generator's gated clock, which stands high while en is low,
    // and en low clears the register as rst_n does, so dout reads 0 in power-down.

    logic clear_n;

    assign clear_n = rst_n & en;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            dout <= 4'd0;
        end else begin
            dout <= code;
        end
    end

endmodule
