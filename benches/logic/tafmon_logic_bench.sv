`timescale 1ns / 1ps

module tafmon_logic_bench;

    import tafmon_corner::*;

    localparam real TARGET_V = 1.620;
    localparam real VREF_V = 1.000;
    localparam real PERIOD_NS = 1000.0;
    localparam int SETTLE_CYCLES = 16;
    localparam logic [4:0] MIDSCALE = 5'b10000;

    // two cycles of reset synchroniser, then five trials
    localparam int DONE_CYCLES = 2 + 5 * SETTLE_CYCLES;
    localparam int TIMEOUT_CYCLES = 120;

    // The decision is sampled through a two-flop synchroniser, so the
    // comparator has 14 of each trial's 16 cycles to answer.
    localparam real WINDOW_S = (SETTLE_CYCLES - 2) * PERIOD_NS * 1.0e-9;

    // A neighbour whose falling threshold is nearer the target than the
    // found code's by no more than this is an answer as well.
    localparam real RESOLUTION_V = 0.3e-3;

    // step on either side of a code's centred threshold, where the search
    // turns from the code below to the code
    localparam real BOUNDARY_V = 0.5e-3;

    // code 16's centred threshold against the target
    localparam int NEAR_STEPS_UV[11] = '{-1000, -600, -300, -200, -100, 0, 100, 200, 300, 600, 1000};

    // normal mode: cycles with the clock running after release
    localparam int IDLE_CYCLES = 2 * TIMEOUT_CYCLES;

    // tester pins and the model's supply
    real vdd = 0.0;
    logic clk = 1'b0;
    logic test_rst_n = 1'b0;
    logic test_mode = 1'b0;
    logic [4:0] fuse = '0;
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
        .fuse       (fuse),
        .vdd_ok     (vdd_ok),
        .rst_n      (rst_n),
        .trim       (trim),
        .fuse_code  (fuse_code),
        .centre     (centre),
        .done       (done)
    );

    // thresholds from the corner's ratios
    // The search runs on the centred ratio, and the code is judged on the
    // falling threshold, which holds once the centring segment is out.
    function automatic real falling_ratio(input int code);
        return real'(K_FALL_PPB[32*code +: 32]) * 1.0e-9;
    endfunction

    function automatic real centred_ratio(input int code);
        return real'(K_CENTRE_PPB[32*code +: 32]) * 1.0e-9;
    endfunction

    function automatic real threshold(input int code, input real offset);
        return (VREF_V + offset) / falling_ratio(code);
    endfunction

    function automatic real centred_threshold(input int code, input real offset);
        return (VREF_V + offset) / centred_ratio(code);
    endfunction

    // offset that puts a code's centred threshold at a level
    function automatic real offset_for(input int code, input real level);
        return centred_ratio(code) * level - VREF_V;
    endfunction

    function automatic int code_of(input logic [4:0] word);
        logic [4:0] code;
        code = word ^ MIDSCALE;
        return int'(code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Distances are compared in whole nanovolts, so that a case set at
    // exactly the resolution is not taken as closer by a rounding error.
    function automatic longint nanovolts(input real level);
        return longint'(level * 1.0e9);
    endfunction

    // The answer is the code whose falling threshold is nearest the target.
    // A code is an answer as well when neither neighbour is nearer than it
    // by more than the resolution, as the trim rows judge it.
    function automatic longint distance_nv(input int code, input real offset);
        return nanovolts(magnitude(threshold(code, offset) - TARGET_V));
    endfunction

    function automatic bit accepted(input int code, input real offset);
        for (int side = -1; side <= 1; side += 2) begin
            if (code + side >= 0 && code + side < 32
                && distance_nv(code + side, offset) < distance_nv(code, offset) - nanovolts(RESOLUTION_V)) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    function automatic void answers(input real offset, output int exact, output int other);
        exact = 0;
        for (int code = 1; code < 32; code++) begin
            if (distance_nv(code, offset) < distance_nv(exact, offset)) exact = code;
        end
        other = exact;
        for (int code = 0; code < 32; code++) begin
            if (code != exact && accepted(code, offset)) other = code;
        end
    endfunction

    // resolve time of the comparator from saturation for a supply step at a
    // code, on the centred ratio of the search
    function automatic real resolve_s(input int code, input real step_v, input real tau_s, input real swing_v);
        return tau_s * $ln(1.0 + swing_v / (centred_ratio(code) * step_v));
    endfunction

    // time constant that makes a 1 mV supply step at a code take the given time
    function automatic real tau_for(input int code, input real time_s);
        return time_s / $ln(1.0 + RESOLVE_SWING_V / (centred_ratio(code) * 1.0e-3));
    endfunction

    // bookkeeping
    int cases = 0;
    int failures = 0;
    string problems;

    function automatic void note(input string problem);
        problems = problems.len() == 0 ? problem : {problems, "; ", problem};
    endfunction

    function automatic void close_case(input string name, input string result);
        cases++;
        if (problems.len() == 0) begin
            $display("pass %s: %s", name, result);
        end else begin
            failures++;
            $display("FAIL %s: %s (%s)", name, problems, result);
        end
        problems = "";
    endfunction

    // Outside test mode the search is held in reset: done low, fuse_code
    // at midscale, centre low and trim the fuse word's code, checked at
    // every clock edge and every change of an input or output.
    bit idle_watch = 1'b0;
    int idle_errors = 0;
    int idle_checks = 0;

    always @(posedge clk or negedge clk or done or fuse_code or centre or trim or fuse or test_rst_n or vdd_ok) begin
        #0.1;
        if (idle_watch) idle_checks++;
        if (idle_watch && (done || fuse_code != MIDSCALE || centre || trim != (fuse ^ MIDSCALE))) begin
            if (idle_errors == 0) begin
                note($sformatf("in normal mode at %.1f ns: done %b, fuse_code %0d, centre %b, trim %0d, fuse %0d",
                               $realtime, done, fuse_code, centre, trim, fuse));
            end
            idle_errors++;
        end
    end

    task automatic idle_start();
        idle_errors = 0;
        idle_checks = 0;
        idle_watch = 1'b1;
    endtask

    task automatic idle_stop();
        idle_watch = 1'b0;
        if (idle_errors > 1) note($sformatf("%0d checks failed in normal mode", idle_errors));
    endtask

    // tester steps
    task automatic ramp_supply(input real level, input real duration_ns);
        real start;
        int steps;
        start = vdd;
        steps = int'(duration_ns / 100.0);
        for (int step = 1; step <= steps; step++) begin
            #100;
            vdd = start + (level - start) * step / steps;
        end
    endtask

    task automatic set_comparator(input real offset, input real tau_s, input real swing_v);
        chip.macro.model.offset_v = offset;
        chip.macro.model.resolve_tau_s = tau_s;
        chip.macro.model.resolve_swing_v = swing_v;
    endtask

    // Power down to clear the model, power up in normal mode, enter test
    // mode, then hold the supply at the target with the logic in reset.
    task automatic power_up_for_search(input real offset, input real tau_s, input real swing_v,
                                       input logic [4:0] word);
        test_mode = 1'b0;
        test_rst_n = 1'b0;
        fuse = word;
        ramp_supply(0.0, 1000.0);
        #5000;
        set_comparator(offset, tau_s, swing_v);
        ramp_supply(SUPPLY_V, 20000.0);
        #10000;
        test_mode = 1'b1;
        #10000;
        ramp_supply(TARGET_V, 1000.0);
        #9000;
    endtask

    // Release the logic's reset between clock edges and count edges until
    // done. Returns the edge count, or TIMEOUT_CYCLES when done never rose.
    task automatic release_and_wait(output int edges);
        @(negedge clk);
        test_rst_n = 1'b1;
        edges = 0;
        while (edges < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            edges++;
            if (done) break;
        end
    endtask

    // Release the logic's reset and run part of a search.
    task automatic release_for(input int count);
        @(negedge clk);
        test_rst_n = 1'b1;
        repeat (count) begin
            @(posedge clk);
            #1;
            if (done) note("done high in the first search");
        end
    endtask

    task automatic pulse_reset();
        @(negedge clk);
        test_rst_n = 1'b0;
        #1;
        if (done) note("done high in reset");
        repeat (2) begin
            @(negedge clk);
            if (done) note("done high in reset");
        end
    endtask

    // Judge a finished search: done on time, fuse word and trim of one code,
    // both held, and the code one of the answers (or, for a comparator too
    // slow for the search, not the exact answer).
    task automatic judge_search(input string name, input real offset, input int edges, input bit expect_wrong);
        int exact;
        int other;
        int code;
        logic [4:0] held;

        answers(offset, exact, other);
        code = code_of(fuse_code);
        held = fuse_code;

        if (!centre) note("centre low in test mode");

        if (edges >= TIMEOUT_CYCLES) begin
            note($sformatf("no done within %0d cycles", TIMEOUT_CYCLES));
        end else if (edges != DONE_CYCLES) begin
            note($sformatf("done after %0d cycles, expected %0d", edges, DONE_CYCLES));
        end
        if (trim != (fuse_code ^ MIDSCALE)) begin
            note($sformatf("trim %0d against fuse_code %0d", trim, fuse_code));
        end
        if (expect_wrong) begin
            if (accepted(code, offset)) note("an answer from a comparator slower than the wait");
        end else if (!accepted(code, offset)) begin
            note("wrong code");
        end

        repeat (5) @(posedge clk);
        #1;
        if (!done) note("done fell after the search");
        if (fuse_code != held) note("fuse_code moved after done");

        close_case(name, $sformatf("code %0d, %s, done after %0d cycles", code,
                                   expect_wrong ? $sformatf("exact %0d, another expected", exact)
                                   : exact == other ? $sformatf("expected %0d", exact)
                                   : $sformatf("expected %0d or %0d", exact, other), edges));
    endtask

    task automatic search_case(input string name, input real offset, input real tau_s,
                               input real swing_v, input bit expect_wrong);
        int edges;
        power_up_for_search(offset, tau_s, swing_v, '0);
        release_and_wait(edges);
        judge_search(name, offset, edges, expect_wrong);
    endtask

    // Normal mode: trim is the fuse word's code at once, and the model
    // falls at that code's threshold. The supply is held half a millivolt on
    // either side of it for five times the comparator's resolve time.
    task automatic fuse_case(input string name, input logic [4:0] word);
        int code;
        real level;
        real hold_ns;
        real delay_ns;

        test_mode = 1'b0;
        test_rst_n = 1'b0;
        fuse = word;
        #1;
        if (trim != (word ^ MIDSCALE)) note($sformatf("trim %0d before power-up", trim));
        ramp_supply(0.0, 1000.0);
        #5000;
        set_comparator(OFFSET_V, RESOLVE_TAU_S, RESOLVE_SWING_V);
        ramp_supply(SUPPLY_V, 20000.0);

        delay_ns = 2.0 * CAPACITANCE_F * SCHMITT_V / CHARGE_CURRENT_A * 1.0e9;
        #(delay_ns);
        if (!rst_n) note("reset asserted at 1.8 V after twice the delay");

        code = code_of(word);
        level = threshold(code, OFFSET_V);
        hold_ns = 5.0 * resolve_s(code, BOUNDARY_V, RESOLVE_TAU_S, RESOLVE_SWING_V) * 1.0e9;
        vdd = level + BOUNDARY_V;
        #(hold_ns);
        if (!vdd_ok || !rst_n) note("asserted above the code's falling threshold");
        vdd = level - BOUNDARY_V;
        #(hold_ns);
        if (vdd_ok || rst_n) note("not asserted below the code's falling threshold");
        if (trim != (word ^ MIDSCALE)) note($sformatf("trim %0d at the end", trim));

        close_case(name, $sformatf("fuse %0d, trim %0d, falling threshold %.4f V", word, trim, level));
    endtask

    // Normal mode with the clock running: the tester's reset released and
    // pulsed, the fuse word changed, and the supply dipped below the code's
    // falling threshold, so that vdd_ok moves as a search would need.
    task automatic idle_case(input string name, input logic [4:0] word);
        real level;
        int falls;
        int rises;

        test_mode = 1'b0;
        test_rst_n = 1'b0;
        fuse = word;
        ramp_supply(0.0, 1000.0);
        #5000;
        set_comparator(OFFSET_V, RESOLVE_TAU_S, RESOLVE_SWING_V);
        idle_start();
        ramp_supply(SUPPLY_V, 20000.0);
        #(2.0 * CAPACITANCE_F * SCHMITT_V / CHARGE_CURRENT_A * 1.0e9);
        if (!rst_n) note("reset asserted at the corner's supply after twice the delay");

        @(negedge clk);
        test_rst_n = 1'b1;
        repeat (IDLE_CYCLES) @(posedge clk);

        @(negedge clk);
        test_rst_n = 1'b0;
        @(negedge clk);
        test_rst_n = 1'b1;
        fuse = ~word;
        repeat (IDLE_CYCLES / 2) @(posedge clk);

        // supply across the fuse code's threshold at an 8 us period
        level = threshold(code_of(fuse), OFFSET_V);
        falls = 0;
        rises = 0;
        repeat (IDLE_CYCLES / 8) begin
            vdd = level - 20.0e-3;
            repeat (4) @(posedge clk);
            if (!vdd_ok) falls++;
            vdd = SUPPLY_V;
            repeat (4) @(posedge clk);
            if (vdd_ok) rises++;
        end
        if (falls == 0 || rises == 0) note("vdd_ok did not follow the supply dips");
        fuse = word;
        repeat (IDLE_CYCLES) @(posedge clk);
        #1;
        idle_stop();

        close_case(name, $sformatf("fuse %0d, vdd_ok low in %0d and high after %0d of %0d dips, %0d checks in normal mode",
                                   word, falls, rises, IDLE_CYCLES / 8, idle_checks));
    endtask

    // cases
    initial begin
        real offset;
        real slow_tau;
        int edges;

        $display("logic bench, corner %s, resolution %.2f mV, boundary step %.2f mV",
                 CORNER, RESOLUTION_V * 1.0e3, BOUNDARY_V * 1.0e3);

        // the corner's own offset
        search_case("corner_offset", OFFSET_V, RESOLVE_TAU_S, RESOLVE_SWING_V, 1'b0);

        // code 16's centred threshold within 1 mV of the target, where the
        // step's midpoint leaves either code an answer
        foreach (NEAR_STEPS_UV[index]) begin
            offset = offset_for(16, TARGET_V + NEAR_STEPS_UV[index] * 1.0e-6);
            search_case($sformatf("near_c16_%s%.1fmV", NEAR_STEPS_UV[index] < 0 ? "-" : "+",
                                  magnitude(NEAR_STEPS_UV[index] * 1.0e-3)),
                        offset, RESOLVE_TAU_S, RESOLVE_SWING_V, 1'b0);
        end

        // every centred threshold from both sides, so that every code is an answer
        for (int code = 0; code < 32; code++) begin
            search_case($sformatf("boundary_c%02d_above", code), offset_for(code, TARGET_V + BOUNDARY_V),
                        RESOLVE_TAU_S, RESOLVE_SWING_V, 1'b0);
            search_case($sformatf("boundary_c%02d_below", code), offset_for(code, TARGET_V - BOUNDARY_V),
                        RESOLVE_TAU_S, RESOLVE_SWING_V, 1'b0);
        end

        // A slow comparator takes 85 % of the window for a 1 mV step; every
        // centred threshold 1 mV off the target must still give the answer.
        for (int code = 0; code < 32; code++) begin
            slow_tau = tau_for(code, 0.85 * WINDOW_S);
            search_case($sformatf("slow_c%02d_above", code), offset_for(code, TARGET_V + 1.0e-3),
                        slow_tau, RESOLVE_SWING_V, 1'b0);
            search_case($sformatf("slow_c%02d_below", code), offset_for(code, TARGET_V - 1.0e-3),
                        slow_tau, RESOLVE_SWING_V, 1'b0);
        end

        // Four times slower than the window, a 1 mV trial that must flip the
        // comparator keeps the last decision: code 24 just above after code 16
        // was kept, code 20 just below after code 24 was rejected.
        search_case("too_slow_c24_above", offset_for(24, TARGET_V + 1.0e-3),
                    tau_for(24, 4.0 * WINDOW_S), RESOLVE_SWING_V, 1'b1);
        search_case("too_slow_c20_below", offset_for(20, TARGET_V - 1.0e-3),
                    tau_for(20, 4.0 * WINDOW_S), RESOLVE_SWING_V, 1'b1);

        // test_rst_n pulsed in the third trial, with a new offset whose answer
        // differs from the first one in bits 4 and 3
        power_up_for_search(offset_for(5, TARGET_V - BOUNDARY_V), RESOLVE_TAU_S, RESOLVE_SWING_V, '0);
        release_for(40);
        offset = offset_for(26, TARGET_V - BOUNDARY_V);
        chip.macro.model.offset_v = offset;
        pulse_reset();
        release_and_wait(edges);
        judge_search("reset_in_search", offset, edges, 1'b0);

        // test_mode dropped in the third trial: trim follows the fuse word at
        // once, then test mode, a reset and a new search
        power_up_for_search(offset_for(5, TARGET_V - BOUNDARY_V), RESOLVE_TAU_S, RESOLVE_SWING_V, 5'b01010);
        release_for(40);
        @(negedge clk);
        test_mode = 1'b0;
        #1;
        if (trim != (fuse ^ MIDSCALE)) note($sformatf("trim %0d after test_mode fell, fuse %0d", trim, fuse));
        idle_start();
        repeat (5) @(posedge clk);
        @(negedge clk);
        fuse = 5'b11111;
        repeat (IDLE_CYCLES) @(posedge clk);
        @(negedge clk);
        idle_stop();
        offset = offset_for(26, TARGET_V - BOUNDARY_V);
        chip.macro.model.offset_v = offset;
        test_mode = 1'b1;
        pulse_reset();
        release_and_wait(edges);
        judge_search("test_mode_dropped", offset, edges, 1'b0);

        // normal mode: blank and full fuse words
        fuse_case("fuse_blank", 5'b00000);
        fuse_case("fuse_full", 5'b11111);

        // normal mode, clock running after release: no search
        // The words and their complements give codes 16 and 15, 13 and 18,
        // whose rising thresholds are below the ss_cold supply.
        idle_case("idle_blank", 5'b00000);
        idle_case("idle_word", 5'b11101);

        $display("%0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
