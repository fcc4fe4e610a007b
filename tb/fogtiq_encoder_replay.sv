// ----------------------------------------------------------------
// fogtiq_encoder_replay.sv
// Encoder driven from recorded input edges
// ----------------------------------------------------------------

`timescale 1ps / 1ps

module fogtiq_encoder_replay;

    // The inputs start unknown, as in the co-simulation, so a low rst_n or en
    // on the first line clears the register at once.
    logic        clk;
    logic        rst_n;
    logic        en;
    logic [15:1] t;
    logic [3:0]  dout;

    fogtiq_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .t     (t),
        .dout  (dout)
    );

    // ---------------------------------------------------------------- edges in, output changes out
    // Each line of the edge file is a time in ps and the inputs from then on,
    // {en, rst_n, clk, t15 .. t01}, in increasing time. Every change of dout
    // is written with its time, x and z included.

    int out_file;

    always @(dout) if (out_file != 0) $fdisplay(out_file, "%0d %b", $time, dout);

    initial begin : replay
        string       edges_path, out_path;
        int          edges_file, found, lines;
        longint      stamp;
        logic [17:0] inputs;

        out_file = 0;
        if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "fogtiq_encoder_replay: no +edges=PATH");
        if (!$value$plusargs("dout=%s", out_path))    $fatal(1, "fogtiq_encoder_replay: no +dout=PATH");

        edges_file = $fopen(edges_path, "r");
        if (edges_file == 0) $fatal(1, "fogtiq_encoder_replay: cannot open %s", edges_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "fogtiq_encoder_replay: cannot write %s", out_path);
        $fdisplay(out_file, "%0d %b", $time, dout);

        lines = 0;
        while (1) begin
            found = $fscanf(edges_file, "%d %b\n", stamp, inputs);
            if (found != 2) break;
            if (stamp < $time) $fatal(1, "fogtiq_encoder_replay: line %0d goes back in time", lines + 1);
            #(stamp - $time);
            {en, rst_n, clk, t} = inputs;
            lines++;
        end
        if (!$feof(edges_file)) $fatal(1, "fogtiq_encoder_replay: unreadable line %0d of %s", lines + 1, edges_path);
        if (lines == 0) $fatal(1, "fogtiq_encoder_replay: %s holds no edges", edges_path);
        $fclose(edges_file);

        #1;
        $fclose(out_file);
        $finish;
    end

endmodule
