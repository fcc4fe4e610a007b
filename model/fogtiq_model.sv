// ----------------------------------------------------------------
// fogtiq_model.sv
// Real-number model of the fogtiq converter
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  real        ain,
    input  real        vreg,
    output logic [3:0] dout
);

    localparam int  COUNT    = 15;
    localparam real VREG_NOM = 1.2;

    // ---------------------------------------------------------------- parameters
    // One line each, written by the model bench for its corner:
    //   transition K T_K S_K   (V and V/V)
    //   delay D                (ns from the sampling instant to t valid)
    // Other keys (the corner's rail, for the stimulus) are skipped here.

    real transition  [1:COUNT];
    real sensitivity [1:COUNT];
    real delay_ns;

    initial begin : load
        string path, line, key;
        int    file, index, found;
        real   first, second;

        if (!$value$plusargs("table=%s", path)) path = "fogtiq_model.params";
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fogtiq_model: cannot open %s", path);

        found    = 0;
        delay_ns = -1.0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", key) != 1) continue;
            if (key == "transition") begin
                if ($sscanf(line, "%s %d %f %f", key, index, first, second) != 4 || index < 1 || index > COUNT)
                    $fatal(1, "fogtiq_model: bad line in %s: %s", path, line);
                transition[index]  = first;
                sensitivity[index] = second;
                found++;
            end else if (key == "delay") begin
                if ($sscanf(line, "%s %f", key, delay_ns) != 2)
                    $fatal(1, "fogtiq_model: bad line in %s: %s", path, line);
            end
        end
        $fclose(file);

        if (found != COUNT || delay_ns <= 0.0)
            $fatal(1, "fogtiq_model: %s holds %0d transitions and delay %g", path, found, delay_ns);
    end

    // ---------------------------------------------------------------- power-down
    // en low stands the clock high, as if clk idled high, and clears dout.

    logic clk_gated;

    assign clk_gated = clk | ~en;

    // ---------------------------------------------------------------- track and hold, array and sense amplifiers
    // ain is held at the falling edge of the gated clock, and
    // t_k = held > T_k + s_k (vreg - 1.2 V), valid one array delay later.

    real            held;
    logic [COUNT:1] t;

    always @(negedge clk_gated) begin
        held = ain;
        for (int k = 1; k <= COUNT; k++)
            t[k] <= #(delay_ns) (held > transition[k] + sensitivity[k] * (vreg - VREG_NOM));
    end

    // ---------------------------------------------------------------- encoder

    fogtiq_encoder encoder (
        .clk   (clk_gated),
        .rst_n (rst_n),
        .en    (en),
        .t     (t),
        .dout  (dout)
    );

endmodule
