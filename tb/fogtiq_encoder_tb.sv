// ----------------------------------------------------------------
// fogtiq_encoder_tb.sv
// Self-checking encoder testbench around the model
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_encoder_tb;

    localparam int  COUNT    = 15;
    localparam real PERIOD   = 10.0;
    localparam real VREG_NOM = 1.2;
    localparam int  RAMP     = 320;
    localparam int  SINE     = 4096;
    localparam int  CYCLES   = 41;
    localparam int  SHOWN    = 40;

    // ---------------------------------------------------------------- own table
    // Without +table the bench writes the model's default file into the working
    // folder. It does so from a declaration initializer, which runs before any
    // initial procedure, so the file is complete when the model opens it.

    function automatic int write_table();
        string path;
        int    file;

        if ($value$plusargs("table=%s", path)) return 0;
        file = $fopen("fogtiq_model.params", "w");
        if (file == 0) $fatal(1, "fogtiq_encoder_tb: cannot write fogtiq_model.params");
        for (int k = 1; k <= COUNT; k++)
            $fdisplay(file, "transition %0d %.4f %.3f", k, 0.432 + 0.024 * (k - 1), 0.30 + 0.03 * (k - 1));
        $fdisplay(file, "delay 6.5");
        $fclose(file);
        return 1;
    endfunction

    int own_table = write_table();

    // ---------------------------------------------------------------- model

    logic       clk   = 1'b1;
    logic       rst_n = 1'b0;
    real        ain   = 0.6;
    real        vreg  = VREG_NOM;
    logic [3:0] dout;

    always #(PERIOD / 2) clk = ~clk;

    fogtiq_model dut (
        .clk   (clk),
        .en    (1'b1),
        .rst_n (rst_n),
        .ain   (ain),
        .vreg  (vreg),
        .dout  (dout)
    );

    // ---------------------------------------------------------------- reference
    // The expected code is the number of effective transitions below the held
    // input, read from the model's own table so that swaps are seen.

    function automatic real effective(int k, real rail);
        return dut.transition[k] + dut.sensitivity[k] * (rail - VREG_NOM);
    endfunction

    function automatic int expected_code(real held, real rail);
        int count = 0;
        for (int k = 1; k <= COUNT; k++)
            if (held > effective(k, rail)) count++;
        return count;
    endfunction

    // ---------------------------------------------------------------- checking

    int checks   = 0;
    int failures = 0;

    task automatic check(input int expected, input string label);
        checks++;
        if (dout !== 4'(expected)) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s: dout = %b, expected %0d (%0t)", label, dout, expected, $time);
            else if (failures == SHOWN + 1)
                $display("further failures are counted but not listed");
        end
    endtask

    // ---------------------------------------------------------------- sample pipeline
    // ain and vreg change on the clk rise, away from the sampling fall. A sample
    // taken at fall n is registered at fall n + 1 and checked on the rise after
    // it, which is the second rise after the one that set it.

    bit    pending_valid [2];
    int    pending_code  [2];
    string pending_label [2];

    task automatic advance();
        @(posedge clk);
        if (pending_valid[1]) check(pending_code[1], pending_label[1]);
        pending_valid[1] = pending_valid[0];
        pending_code[1]  = pending_code[0];
        pending_label[1] = pending_label[0];
        pending_valid[0] = 1'b0;
    endtask

    task automatic sample(input real value, input real rail, input string label);
        advance();
        ain              = value;
        vreg             = rail;
        pending_valid[0] = 1'b1;
        pending_code[0]  = expected_code(value, rail);
        pending_label[0] = $sformatf("%s, ain %.5f V, vreg %.3f V", label, value, rail);
    endtask

    task automatic drain();
        repeat (2) advance();
    endtask

    // ---------------------------------------------------------------- reset

    task automatic reset_pulse(input string label);
        drain();
        #1 rst_n = 1'b0;
        #1 check(0, {label, ", reset asserted"});
        repeat (2) begin
            @(posedge clk);
            check(0, {label, ", reset held"});
        end
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- ramp
    // Two LSB beyond the outer transitions, so every code is held several times.

    task automatic ramp(input real rail);
        real low, high, lsb, value;
        bit  seen [0:COUNT];

        lsb  = (effective(COUNT, rail) - effective(1, rail)) / (COUNT - 1);
        low  = effective(1, rail) - 2.0 * lsb;
        high = effective(COUNT, rail) + 2.0 * lsb;
        foreach (seen[code]) seen[code] = 1'b0;
        for (int n = 0; n < RAMP; n++) begin
            value = low + (high - low) * n / (RAMP - 1);
            seen[expected_code(value, rail)] = 1'b1;
            sample(value, rail, $sformatf("ramp sample %0d", n));
        end
        drain();

        // a stimulus that misses a code has not tested it
        foreach (seen[code]) begin
            checks++;
            if (!seen[code]) begin
                failures++;
                $display("FAIL ramp at vreg %.3f V never reaches code %0d", rail, code);
            end
        end
    endtask

    // ---------------------------------------------------------------- sine

    task automatic sine();
        real lsb, centre, amplitude, value;

        lsb       = (effective(COUNT, VREG_NOM) - effective(1, VREG_NOM)) / (COUNT - 1);
        centre    = (effective(1, VREG_NOM) + effective(COUNT, VREG_NOM)) / 2.0;
        amplitude = (effective(COUNT, VREG_NOM) - effective(1, VREG_NOM)) / 2.0 + lsb;
        for (int n = 0; n < SINE; n++) begin
            value = centre + amplitude * $sin(2.0 * 3.14159265358979 * CYCLES * n / SINE);
            sample(value, VREG_NOM, $sformatf("sine sample %0d", n));
        end
        drain();
    endtask

    // ---------------------------------------------------------------- swapped transitions
    // The table is changed just after a fall, when the model has compared the
    // sample of that fall and the next sample has not yet been set.

    task automatic exchange(input int k);
        real value;

        @(negedge clk);
        #1;
        value                 = dut.transition[k];
        dut.transition[k]     = dut.transition[k + 1];
        dut.transition[k + 1] = value;
        value                  = dut.sensitivity[k];
        dut.sensitivity[k]     = dut.sensitivity[k + 1];
        dut.sensitivity[k + 1] = value;
    endtask

    task automatic swaps();
        real   lower, upper, below, above, inputs [5];
        string label;

        for (int k = 1; k < COUNT; k++) begin
            exchange(k);
            lower  = dut.transition[k + 1];
            upper  = dut.transition[k];
            below  = (k > 1) ? dut.transition[k - 1] : lower - (upper - lower);
            above  = (k + 2 <= COUNT) ? dut.transition[k + 2] : upper + (upper - lower);
            inputs = '{(below + lower) / 2.0, (lower + upper) / 2.0, (upper + above) / 2.0,
                       (lower + upper) / 2.0, (below + lower) / 2.0};
            label  = $sformatf("transitions %0d and %0d swapped", k, k + 1);
            foreach (inputs[n]) sample(inputs[n], VREG_NOM, label);
            drain();
            exchange(k);
        end
    endtask

    // ---------------------------------------------------------------- bubbles
    // Every clean code with each one of its bits flipped. A flipped bit two or
    // more places from the code's edge is an isolated bubble, which the
    // corrector removes, so the clean code is expected. A flipped bit next to
    // the edge (a 0 among ones, or a 1 among zeros) leaves a pattern with no
    // single clean code, and its count of ones is expected.

    logic [COUNT:1] forced;

    task automatic bubbles();
        int    level, expected, previous;
        string label, kind;

        drain();
        previous = -1;
        for (level = 0; level <= COUNT; level++) begin
            for (int k = 1; k <= COUNT; k++) begin
                @(posedge clk);
                if (previous >= 0) check(previous, label);

                forced    = '0;
                for (int j = 1; j <= level; j++) forced[j] = 1'b1;
                forced[k] = ~forced[k];
                if (k <= level - 2 || k >= level + 3) begin
                    expected = level;
                    kind     = "isolated bubble";
                end else if (k == level - 1 || k == level + 2) begin
                    expected = $countones(forced);
                    kind     = (k < level) ? "0 among ones" : "1 among zeros";
                end else begin
                    expected = $countones(forced);
                    kind     = "clean code";
                end
                label    = $sformatf("%s at t%02d of code %0d, t = %b", kind, k, level, forced);
                previous = expected;
                force dut.t = forced;
            end
        end
        @(posedge clk);
        check(previous, label);
        release dut.t;
        repeat (2) @(posedge clk);
    endtask

    // ---------------------------------------------------------------- sequence

    initial begin
        repeat (3) begin
            @(posedge clk);
            check(0, "power-up reset");
        end
        rst_n = 1'b1;

        ramp(VREG_NOM);
        ramp(VREG_NOM - 0.03);
        ramp(VREG_NOM + 0.03);
        reset_pulse("after the ramps");
        sine();
        swaps();
        bubbles();
        reset_pulse("after the bubbles");
        ramp(VREG_NOM);

        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
