`timescale 1ns / 1ps

// One copy of the trim logic, powered up with every input unknown, then reset
// from the tester pin in test mode, or held in reset by normal mode while the
// tester pin is released and the clock runs.
module reset_case #(
    parameter bit TEST_MODE = 1'b1,
    parameter int PERIOD = 1000,
    parameter int POWER_UP = 8300,
    parameter int RESET_CYCLES = 4,
    parameter int RELEASED_CYCLES = 20
) (
    input  logic clk,
    output int   unknown,
    output int   searched,
    output bit   finished
);

    logic       test_rst_n;
    logic       test_mode;
    logic       vdd_ok;
    logic [4:0] fuse;
    logic [4:0] trim;
    logic [4:0] fuse_code;
    logic       centre;
    logic       done;
    logic [11:0] seen;

    tafmon_trim dut (
        .clk        (clk),
        .test_rst_n (test_rst_n),
        .test_mode  (test_mode),
        .vdd_ok     (vdd_ok),
        .fuse       (fuse),
        .trim       (trim),
        .fuse_code  (fuse_code),
        .centre     (centre),
        .done       (done)
    );

    function automatic string mode_name();
        return TEST_MODE ? "test mode" : "normal mode";
    endfunction

    function automatic string bit_name(int index);
        if (index == 0) return "done";
        if (index == 1) return "centre";
        if (index <= 6) return $sformatf("fuse_code[%0d]", index - 2);
        return $sformatf("trim[%0d]", index - 7);
    endfunction

    // each output bit is counted once, the first time it is x or z
    task automatic check(string phase);
        logic [11:0] outputs;
        outputs = {trim, fuse_code, centre, done};
        for (int index = 0; index < 12; index++) begin
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown++;
                $display("%s: %s is %b %s (%0t)", mode_name(), bit_name(index), outputs[index], phase, $time);
            end
        end
    endtask

    // Outside test mode the search is held: done low, fuse_code at
    // midscale, centre low and trim the fuse word's code. Each clock edge
    // and each change that breaks this counts once.
    bit idle_watch = 1'b0;

    always @(posedge clk or negedge clk or done or fuse_code or centre or trim or fuse or vdd_ok or test_rst_n) begin
        #1;
        if (idle_watch && !TEST_MODE && (done !== 1'b0 || fuse_code !== 5'b10000 || centre !== 1'b0
                                         || trim !== (fuse ^ 5'b10000))) begin
            searched++;
            $display("%s: done %b, fuse_code %b, centre %b, trim %b with fuse %b after release (%0t)",
                     mode_name(), done, fuse_code, centre, trim, fuse, $time);
        end
    end

    initial begin
        unknown = 0;
        searched = 0;
        finished = 1'b0;
        seen = '0;

        // power-up, inputs unknown
        #(POWER_UP);

        // reset with known inputs, clock running
        test_mode = TEST_MODE;
        test_rst_n = 1'b0;
        vdd_ok = 1'b1;
        fuse = TEST_MODE ? 5'b00000 : 5'b01101;
        repeat (RESET_CYCLES) @(negedge clk);
        check("in reset");

        // release between clock edges
        // In normal mode vdd_ok then toggles every third cycle and the fuse
        // word changes once, for a full search's time.
        #(PERIOD / 4);
        test_rst_n = 1'b1;
        idle_watch = 1'b1;
        for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
            @(negedge clk);
            check("after release");
            if (!TEST_MODE && cycle % 3 == 2) vdd_ok = ~vdd_ok;
            if (!TEST_MODE && cycle == RELEASED_CYCLES / 2) fuse = 5'b10010;
        end
        idle_watch = 1'b0;

        finished = 1'b1;
    end

endmodule

module tafmon_trim_reset;

    localparam int PERIOD = 1000;
    localparam int CLOCK_START = 3000;
    localparam int LAST_CYCLE = 160;

    logic clk;
    int   unknown_test;
    int   unknown_normal;
    int   searched_test;
    int   searched_normal;
    bit   finished_test;
    bit   finished_normal;

    reset_case #(.TEST_MODE(1'b1), .PERIOD(PERIOD)) test_case (
        .clk      (clk),
        .unknown  (unknown_test),
        .searched (searched_test),
        .finished (finished_test)
    );

    // released for longer than a whole search, 82 cycles
    reset_case #(.TEST_MODE(1'b0), .PERIOD(PERIOD), .RELEASED_CYCLES(120)) normal_case (
        .clk      (clk),
        .unknown  (unknown_normal),
        .searched (searched_normal),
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
        $display("normal_mode_changes = %0d", searched_normal);
        $finish;
    end

endmodule
