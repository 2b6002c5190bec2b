`timescale 1ns / 1ps

// One copy of the trim logic, powered up with every input unknown, then reset
// from the tester pin (test mode) or from the macro (normal mode).
module reset_case #(
    parameter bit TEST_MODE = 1'b1,
    parameter int PERIOD = 1000,
    parameter int POWER_UP = 8300,
    parameter int RESET_CYCLES = 4,
    parameter int RELEASED_CYCLES = 20
) (
    input  logic clk,
    output int   unknown,
    output bit   finished
);

    logic       test_rst_n;
    logic       test_mode;
    logic       rst_n;
    logic       vdd_ok;
    logic [4:0] fuse;
    logic [4:0] trim;
    logic [4:0] fuse_code;
    logic       done;
    logic [10:0] seen;

    tafmon_trim dut (
        .clk        (clk),
        .test_rst_n (test_rst_n),
        .test_mode  (test_mode),
        .rst_n      (rst_n),
        .vdd_ok     (vdd_ok),
        .fuse       (fuse),
        .trim       (trim),
        .fuse_code  (fuse_code),
        .done       (done)
    );

    function automatic string mode_name();
        return TEST_MODE ? "test mode" : "normal mode";
    endfunction

    function automatic string bit_name(int index);
        if (index == 0) return "done";
        if (index <= 5) return $sformatf("fuse_code[%0d]", index - 1);
        return $sformatf("trim[%0d]", index - 6);
    endfunction

    // each output bit is counted once, the first time it is x or z
    task automatic check(string phase);
        logic [10:0] outputs;
        outputs = {trim, fuse_code, done};
        for (int index = 0; index < 11; index++) begin
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown++;
                $display("%s: %s is %b %s (%0t)", mode_name(), bit_name(index), outputs[index], phase, $time);
            end
        end
    endtask

    initial begin
        unknown = 0;
        finished = 1'b0;
        seen = '0;

        // power-up, inputs unknown
        #(POWER_UP);

        // reset with known inputs, clock running
        test_mode = TEST_MODE;
        if (TEST_MODE) begin
            test_rst_n = 1'b0;
            rst_n = 1'b1;
            vdd_ok = 1'b1;
            fuse = 5'b00000;
        end else begin
            test_rst_n = 1'b1;
            rst_n = 1'b0;
            vdd_ok = 1'b0;
            fuse = 5'b01101;
        end
        repeat (RESET_CYCLES) @(negedge clk);
        check("in reset");

        // release between clock edges
        #(PERIOD / 4);
        if (TEST_MODE) begin
            test_rst_n = 1'b1;
        end else begin
            rst_n = 1'b1;
            vdd_ok = 1'b1;
        end
        repeat (RELEASED_CYCLES) begin
            @(negedge clk);
            check("after release");
        end

        finished = 1'b1;
    end

endmodule

module tafmon_trim_reset;

    localparam int PERIOD = 1000;
    localparam int CLOCK_START = 3000;
    localparam int LAST_CYCLE = 60;

    logic clk;
    int   unknown_test;
    int   unknown_normal;
    bit   finished_test;
    bit   finished_normal;

    reset_case #(.TEST_MODE(1'b1), .PERIOD(PERIOD)) test_case (
        .clk      (clk),
        .unknown  (unknown_test),
        .finished (finished_test)
    );

    reset_case #(.TEST_MODE(1'b0), .PERIOD(PERIOD)) normal_case (
        .clk      (clk),
        .unknown  (unknown_normal),
        .finished (finished_normal)
    );

    // the clock is unknown until the tester starts it
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(CLOCK_START);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        fork
            wait (finished_test && finished_normal);
            #(LAST_CYCLE * PERIOD);
        join_any
        if (!(finished_test && finished_normal)) begin
            $fatal(1, "reset sequence did not finish within %0d cycles", LAST_CYCLE);
        end
        $display("unknown_outputs = %0d", unknown_test + unknown_normal);
        $finish;
    end

endmodule
