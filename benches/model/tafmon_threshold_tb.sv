`timescale 1ns / 1ps

module tafmon_threshold_tb;

    real vdd;
    real vref;
    logic [4:0] trim;
    logic test_mode;
    logic vdd_ok;
    logic rst_n;

    tafmon_model_corner macro (
        .vdd(vdd),
        .vref(vref),
        .trim(trim),
        .test_mode(test_mode),
        .vdd_ok(vdd_ok),
        .rst_n(rst_n)
    );

    // reference follows the supply until it settles
    always @* vref = vdd < 1.0 ? vdd : 1.0;

    // one held level, approached from the side where ok is settled
    task automatic trial(input real start, input real level, output logic ok);
        vdd = start;
        #20us;
        vdd = level;
        #200us;
        ok = vdd_ok;
    endtask

    real low;
    real high;
    real middle;
    real falling;
    real rising;
    real ok_time;
    real released_time;
    logic ok;

    initial begin
        #100ms;
        $fatal(1, "model: the bench ran past 100 ms of simulated time");
    end

    initial begin
        trim = 5'd16;

        // falling threshold in test mode, from 1.98 V
        test_mode = 1'b1;
        low = 1.45;
        high = 1.98;
        trial(1.98, high, ok);
        if (!ok) $fatal(1, "model: ok is low at %.3f V in test mode", high);
        trial(1.98, low, ok);
        if (ok) $fatal(1, "model: ok is high at %.3f V in test mode", low);
        repeat (24) begin
            middle = (low + high) / 2.0;
            trial(1.98, middle, ok);
            if (ok) high = middle;
            else low = middle;
        end
        falling = (low + high) / 2.0;

        // rising threshold in normal mode, from below the falling one
        test_mode = 1'b0;
        low = falling;
        high = 1.98;
        trial(falling - 0.05, high, ok);
        if (!ok) $fatal(1, "model: ok stays low at %.3f V", high);
        repeat (24) begin
            middle = (low + high) / 2.0;
            trial(falling - 0.05, middle, ok);
            if (ok) high = middle;
            else low = middle;
        end
        rising = (low + high) / 2.0;

        // reset delay on a step to the corner's supply
        vdd = falling - 0.05;
        #20us;
        if (rst_n) $fatal(1, "model: reset released below the falling threshold");
        vdd = tafmon_corner::SUPPLY_V;
        @(posedge vdd_ok);
        ok_time = $realtime;
        @(posedge rst_n);
        released_time = $realtime;

        $display("model: falling %.7f rising %.7f delay_us %.4f", falling, rising,
            (released_time - ok_time) / 1.0e3);
        $finish;
    end

endmodule
