`timescale 1ns / 1ps

module tafmon_threshold_tb;

    real vdd;
    real vref;
    logic [4:0] trim;
    logic test_mode;
    logic centre = 1'b0;
    logic vdd_ok;
    logic rst_n;

    tafmon_model_corner macro (
        .vdd(vdd),
        .vref(vref),
        .trim(trim),
        .test_mode(test_mode),
        .centre(centre),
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

    // falling threshold in test mode, from 1.98 V
    task automatic falling_at(input logic [4:0] code, output real threshold);
        real low;
        real high;
        real middle;
        logic ok;
        trim = code;
        test_mode = 1'b1;
        low = 1.45;
        high = 1.98;
        trial(1.98, high, ok);
        if (!ok) $fatal(1, "model: ok is low at %.3f V in test mode, code %0d", high, code);
        trial(1.98, low, ok);
        if (ok) $fatal(1, "model: ok is high at %.3f V in test mode, code %0d", low, code);
        repeat (24) begin
            middle = (low + high) / 2.0;
            trial(1.98, middle, ok);
            if (ok) high = middle;
            else low = middle;
        end
        threshold = (low + high) / 2.0;
    endtask

    // the dip bench's supply, as time and level points from a file, played
    // in 10 ns steps half a step off the model's own
    real dip_times [$];
    real dip_levels [$];
    real dip_origin;
    real asserted_at = -1.0;
    logic watching = 1'b0;

    always @(negedge rst_n) begin
        if (watching && asserted_at < 0.0) asserted_at = $realtime;
    end

    task automatic read_dip(input string path);
        int file;
        real time_s;
        real level;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: can't read %s", path);
        while ($fscanf(file, "%f %f", time_s, level) == 2) begin
            if (dip_times.size() > 0 && time_s * 1.0e9 <= dip_times[$]) $fatal(1, "model: dip times out of order in %s", path);
            dip_times.push_back(time_s * 1.0e9);
            dip_levels.push_back(level);
        end
        $fclose(file);
        if (dip_times.size() < 2 || dip_times[0] != 0.0) $fatal(1, "model: %s holds no supply pattern from time 0", path);
    endtask

    function automatic real dip_level(input real at_ns);
        for (int index = 1; index < dip_times.size(); index++) begin
            if (at_ns <= dip_times[index]) begin
                return dip_levels[index - 1] + (dip_levels[index] - dip_levels[index - 1])
                    * (at_ns - dip_times[index - 1]) / (dip_times[index] - dip_times[index - 1]);
            end
        end
        return dip_levels[$];
    endfunction

    real falling0;
    real falling16;
    real falling31;
    real rising;
    real ok_time;
    real released_time;
    string dip_path;
    int dip_from_ns;

    initial begin
        #100ms;
        $fatal(1, "model: the bench ran past 100 ms of simulated time");
    end

    initial begin
        if (!$value$plusargs("dip=%s", dip_path)) $fatal(1, "model: no +dip=FILE");
        if (!$value$plusargs("dip_from_ns=%d", dip_from_ns)) $fatal(1, "model: no +dip_from_ns=N");
        read_dip(dip_path);

        falling_at(5'd0, falling0);
        falling_at(5'd31, falling31);
        falling_at(5'd16, falling16);

        // rising threshold in normal mode, from below the falling one
        begin
            real low;
            real high;
            real middle;
            logic ok;
            test_mode = 1'b0;
            low = falling16;
            high = 1.98;
            trial(falling16 - 0.05, high, ok);
            if (!ok) $fatal(1, "model: ok stays low at %.3f V", high);
            repeat (24) begin
                middle = (low + high) / 2.0;
                trial(falling16 - 0.05, middle, ok);
                if (ok) high = middle;
                else low = middle;
            end
            rising = (low + high) / 2.0;
        end

        // reset delay on a step to the corner's supply
        vdd = falling16 - 0.05;
        #20us;
        if (rst_n) $fatal(1, "model: reset released below the falling threshold");
        vdd = tafmon_corner::SUPPLY_V;
        @(posedge vdd_ok);
        ok_time = $realtime;
        @(posedge rst_n);
        released_time = $realtime;

        // the dip from a power-up, at code 16 in normal mode
        vdd = 0.0;
        #20us;
        #5;
        dip_origin = $realtime;
        for (int at = 0; at <= dip_times[$]; at += 10) begin
            vdd = dip_level(at);
            if (at == dip_from_ns) begin
                if (!rst_n) $fatal(1, "model: reset not released before the dip");
                watching = 1'b1;
            end
            #10;
        end
        if (!watching) $fatal(1, "model: the dip's start at %0d ns is not on a 10 ns step", dip_from_ns);
        if (asserted_at < 0.0) $fatal(1, "model: reset not asserted in the dip");

        $display("model: falling code 0 %.7f", falling0);
        $display("model: falling code 16 %.7f", falling16);
        $display("model: falling code 31 %.7f", falling31);
        $display("model: rising code 16 %.7f", rising);
        $display("model: delay_us %.4f", (released_time - ok_time) / 1.0e3);
        $display("model: assert_us %.4f", (asserted_at - dip_origin - dip_from_ns) / 1.0e3);
        $finish;
    end

endmodule
