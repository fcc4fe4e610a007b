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

    // ---------------------------------------------------------------- clock generator's gate
    // As the clock generator draws it: the gating latch passes en while clk is
    // high, the wait latch takes en while clk is low and clears as soon as en
    // falls, and the ready latch hands it on while clk is high. The wait latch
    // powers up unknown, as in silicon, and rst_n covers that.

    logic clk   = 1'b1;
    logic en    = 1'b1;
    logic en_held;
    logic en_wait;
    logic en_ready;
    logic clk_enc;
    logic en_enc;

    always #(PERIOD / 2) clk = ~clk;

    always_latch if (clk) en_held <= en;

    always_latch begin
        if (!en)       en_wait <= 1'b0;
        else if (!clk) en_wait <= 1'b1;
    end

    always_latch if (clk) en_ready <= en_wait;

    assign clk_enc = clk | ~en_held;
    assign en_enc  = en & en_ready;

    // ---------------------------------------------------------------- encoder

    logic        rst_n = 1'b1;
    logic [15:1] t     = UNKNOWN;
    logic [3:0]  dout;

    fogtiq_encoder dut (
        .clk   (clk_enc),
        .rst_n (rst_n),
        .en    (en_enc),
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

    // ---------------------------------------------------------------- release of en
    // en falls 1 ns after a clk rise and rises again two cycles on, at the
    // given time after a clk fall, with a clean code on t. dout must read 0 at
    // once and until the first clk_enc fall after en_enc rises, en_enc must
    // rise half a period or more before that fall, and the fall must capture
    // the code on t.

    int      releases         = 0;
    int      release_failures = 0;
    realtime released_at      = 0;
    realtime captured_at      = 0;

    always @(posedge en_enc) released_at = $realtime;
    always @(negedge clk_enc) captured_at = $realtime;

    task automatic release_failure(input string what, input real phase);
        release_failures++;
        $display("RELEASE at %0.2f ns after the clk fall: %s, dout = %b (%0t)", phase, what, dout, $time);
    endtask

    task automatic release_at(input real phase, input int level);
        logic [15:1] pattern;

        pattern = ZEROS;
        for (int k = 1; k <= level; k++) pattern[k] = 1'b1;
        t = pattern;

        @(posedge clk);
        #1 en = 1'b0;
        #0.1 probe($sformatf("en low, release at %0.2f ns", phase));
        if (dout !== 4'd0) release_failure("dout not cleared as en falls", phase);

        repeat (2) @(negedge clk);
        #(phase) en = 1'b1;
        releases++;

        // Both waits are bounded, so that a gate that never opens fails
        // rather than hangs.
        fork
            wait (en_enc === 1'b1);
            #(4 * PERIOD);
        join_any
        disable fork;
        if (en_enc !== 1'b1) begin
            release_failure("en_enc not released within four periods", phase);
            return;
        end
        #0.01 probe($sformatf("en_enc released, release at %0.2f ns", phase));
        if (dout !== 4'd0) release_failure("dout not held at 0 until the first capture", phase);

        if (captured_at < released_at) begin
            fork
                @(negedge clk_enc);
                #(2 * PERIOD);
            join_any
            disable fork;
        end
        if (captured_at < released_at) begin
            release_failure("no clk_enc fall within two periods of the release", phase);
            return;
        end
        if (captured_at - released_at < PERIOD / 2 - 0.1)
            release_failure($sformatf("en_enc released %0.2f ns before the capture", captured_at - released_at), phase);
        #1 probe($sformatf("first capture, release at %0.2f ns", phase));
        if (dout !== 4'(level)) release_failure($sformatf("first code %0d, expected %0d", dout, level), phase);
    endtask

    // ---------------------------------------------------------------- sequence
    // Checked: dout known at every probe from the first assertion of rst_n on,
    // while reset is held with t unknown, all zeros, all ones and a
    // thermometer code, at and just after each release, and whenever t has
    // been known at the capturing fall, and around each release of en. Not
    // checked: dout after a fall that captured an unknown t, which is unknown
    // by design.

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

        // en released every 0.5 ns across the period, and 50 ps from each clk edge
        for (int k = 0; k < 20; k++) release_at(0.25 + 0.5 * k, 1 + k % 15);
        release_at(0.05, 4);
        release_at(PERIOD / 2 - 0.05, 7);
        release_at(PERIOD / 2 + 0.05, 11);
        release_at(PERIOD - 0.05, 15);

        $display("probes made: %0d", probes);
        $display("releases made: %0d", releases);
        $display("release_failures = %0d", release_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
