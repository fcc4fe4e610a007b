// ----------------------------------------------------------------
// fogtiq_model_record.sv
// Model driven from a sample file, codes recorded
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module fogtiq_model_record;

    localparam real PERIOD = 10.0;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b0;
    real        ain   = 0.0;
    real        vreg  = 1.2;
    logic [3:0] dout;

    fogtiq_model model (
        .clk   (clk),
        .en    (1'b1),
        .rst_n (rst_n),
        .ain   (ain),
        .vreg  (vreg),
        .dout  (dout)
    );

    // ---------------------------------------------------------------- clock and reset
    // clk starts high and falls (samples) at PERIOD / 2 + n * PERIOD.

    always #(PERIOD / 2) clk = ~clk;

    initial #1 rst_n = 1'b1;

    // ---------------------------------------------------------------- samples in, codes out
    // Sample n is applied at the clk rise before its falling edge, half a
    // period away from it. Its code is registered at the next fall and is read
    // at the rise after that, so the code written on line n belongs to sample n.

    initial begin : record
        string samples_path, codes_path;
        real   values [$];
        real   value;
        int    samples_file, codes_file;

        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "fogtiq_model_record: no +samples=PATH");
        if (!$value$plusargs("codes=%s", codes_path))     $fatal(1, "fogtiq_model_record: no +codes=PATH");
        if (!$value$plusargs("vreg=%f", vreg))            $fatal(1, "fogtiq_model_record: no +vreg=V");

        samples_file = $fopen(samples_path, "r");
        if (samples_file == 0) $fatal(1, "fogtiq_model_record: cannot open %s", samples_path);
        while ($fscanf(samples_file, "%f", value) == 1) values.push_back(value);
        if (!$feof(samples_file)) $fatal(1, "fogtiq_model_record: unreadable value after line %0d of %s",
                                         values.size(), samples_path);
        $fclose(samples_file);
        if (values.size() == 0) $fatal(1, "fogtiq_model_record: %s holds no samples", samples_path);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "fogtiq_model_record: cannot write %s", codes_path);

        ain = values[0];
        for (int n = 1; n <= values.size() + 1; n++) begin
            @(posedge clk);
            if (n >= 2) begin
                if ($isunknown(dout)) $fatal(1, "fogtiq_model_record: unknown code for sample %0d", n - 2);
                $fdisplay(codes_file, "%0d", dout);
            end
            if (n < values.size()) ain = values[n];
        end

        $fclose(codes_file);
        $finish;
    end

endmodule
