`timescale 1ns / 1ps

// Trim search on the model for each sample of a draws file: one line a
// sample, the comparator offset and the 32 relative ratio errors.
module tafmon_yield_tb;

    import tafmon_corner::*;

    localparam real TARGET_V = 1.620;
    localparam real PERIOD_NS = 1000.0;

    real vdd = 0.0;
    logic clk = 1'b0;
    logic test_rst_n = 1'b0;
    logic test_mode = 1'b0;
    logic vdd_ok;
    logic rst_n;
    logic [4:0] trim;
    logic [4:0] fuse_code;
    logic centre;
    logic done;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    tafmon_model_logic chip (
        .vdd        (vdd),
        .clk        (clk),
        .test_rst_n (test_rst_n),
        .test_mode  (test_mode),
        .fuse       (5'b00000),
        .vdd_ok     (vdd_ok),
        .rst_n      (rst_n),
        .trim       (trim),
        .fuse_code  (fuse_code),
        .centre     (centre),
        .done       (done)
    );

    string path;
    int draws;
    int sample;
    logic [4:0] code;
    int edges;
    real offset;
    real error;

    initial begin
        if (!$value$plusargs("draws=%s", path)) $fatal(1, "yield: no +draws=FILE");
        draws = $fopen(path, "r");
        if (draws == 0) $fatal(1, "yield: can't read %s", path);

        while ($fscanf(draws, "%d %f", sample, offset) == 2) begin
            for (int index = 0; index < 32; index++) begin
                if ($fscanf(draws, "%f", error) != 1) $fatal(1, "yield: sample %0d is short", sample);
                chip.macro.model.divider_error[index] = error;
            end
            chip.macro.model.offset_v = offset;

            // tester: power-up, test mode, the supply held at the target
            test_mode = 1'b0;
            test_rst_n = 1'b0;
            vdd = 0.0;
            #5us;
            vdd = 1.8;
            #20us;
            test_mode = 1'b1;
            #5us;
            vdd = TARGET_V;
            #10us;

            // search
            @(negedge clk);
            test_rst_n = 1'b1;
            edges = 0;
            while (!done && edges < 120) begin
                @(posedge clk);
                edges++;
            end
            #1;
            if (!done) $fatal(1, "yield: sample %0d ended without done", sample);
            code = fuse_code ^ 5'b10000;

            $display("sample %0d code %0d untrimmed %.7f trimmed %.7f", sample, code,
                chip.macro.model.falling_threshold(5'd16, 1.0), chip.macro.model.falling_threshold(code, 1.0));
        end
        $fclose(draws);
        $display("yield: end");
        $finish;
    end

endmodule
