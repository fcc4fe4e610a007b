// ----------------------------------------------------------------
// fogtiq_reset_tb.sv
// Reset and unknown-output test of the encoder
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_reset_tb;

    localparam real         PERIOD      = 10.0;
    localparam logic [15:1] UNKNOWN     = 'x;
    localparam logic [15:1] ZEROS       = '0;
    localparam logic [15:1] ONES        = '1;
    localparam logic [15:1] THERMOMETER = 15'b000000001111111;

    // ---------------------------------------------------------------- encoder

    logic        clk   = 1'b1;
    logic        rst_n = 1'b1;
    logic [15:1] t     = UNKNOWN;
    logic [3:0]  dout;

    always #(PERIOD / 2) clk = ~clk;

    fogtiq_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (1'b1),
        .t     (t),
        .dout  (dout)
    );

    // ---------------------------------------------------------------- probe
    // Every unknown or floating bit of dout at a probe counts once.

    int probes          = 0;
    int unknown_outputs = 0;

    task automatic probe(input string label);
        int unknown;

        probes++;
        unknown = $countbits(dout, 1'bx, 1'bz);
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN %s: dout = %b, t = %b, rst_n = %b (%0t)", label, dout, t, rst_n, $time);
        end
    endtask

    // probes 1 ns after each edge for a number of cycles
    task automatic watch(input int cycles, input string label);
        repeat (cycles) begin
            @(negedge clk);
            #1 probe({label, ", after clk fall"});
            @(posedge clk);
            #1 probe({label, ", after clk rise"});
        end
    endtask

    // ---------------------------------------------------------------- reset cycle
    // dout is first driven to X by a clock fall with t unknown and no reset.
    // Reset is then asserted and released with the pattern on t, 2 ns after a
    // rise, away from the capturing fall. Until the next fall dout holds the
    // reset value, whatever t is. After it, dout follows t, so it is probed
    // only when t is known, and recovery from an unknown t is probed with t
    // driven to zeros.

    task automatic reset_cycle(input logic [15:1] pattern, input string name);
        t = UNKNOWN;
        @(negedge clk);
        @(posedge clk);
        #2;

        t     = pattern;
        rst_n = 1'b0;
        #1 probe({name, ", reset asserted over an unknown dout"});
        watch(2, {name, ", in reset"});

        #1 rst_n = 1'b1;
        #1 probe({name, ", reset released"});
        if (!$isunknown(pattern)) begin
            watch(2, {name, ", after release"});
        end else begin
            @(negedge clk);
            #1 t = ZEROS;
            watch(2, {name, ", t known after release"});
        end
    endtask

    // ---------------------------------------------------------------- sequence
    // Checked: dout known at every probe from the first assertion of rst_n on,
    // while reset is held with t unknown, all zeros, all ones and a
    // thermometer code, at and just after each release, and whenever t has
    // been known at the capturing fall. Not checked: dout after a fall that
    // captured an unknown t, which is unknown by design.

    initial begin
        #2 rst_n = 1'b0;
        #1 probe("first assertion, t unknown");
        watch(2, "power-up reset, t unknown");
        t = ZEROS;
        watch(2, "power-up reset, t zeros");
        t = ONES;
        watch(2, "power-up reset, t ones");
        t = THERMOMETER;
        watch(2, "power-up reset, thermometer t");
        t = UNKNOWN;
        watch(2, "power-up reset, t unknown again");
        rst_n = 1'b1;
        #1 probe("power-up reset released");

        reset_cycle(UNKNOWN, "t unknown");
        reset_cycle(ZEROS, "t zeros");
        reset_cycle(ONES, "t ones");
        reset_cycle(THERMOMETER, "thermometer t");

        // every clean code with no reset
        for (int level = 0; level <= 15; level++) begin
            t = ZEROS;
            for (int k = 1; k <= level; k++) t[k] = 1'b1;
            watch(1, $sformatf("clean code %0d", level));
        end

        $display("probes made: %0d", probes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
