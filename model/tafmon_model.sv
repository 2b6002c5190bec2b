`timescale 1ns / 1ps

// Real-number model of tafmon. Each divider ratio is held in parts per
// billion, one 32-bit word a code with code 0 in the lowest word, because
// Icarus takes no unpacked array parameters. The defaults are those of the
// typical corner's package, so that the model alone behaves like the macro
// at tt; tafmon_model_corner binds the package of another corner.
module tafmon_model #(
    parameter logic [32*32-1:0] K_FALL_PPB = {
        32'd594931068, 32'd596327458, 32'd597730775, 32'd599140712,
        32'd600557678, 32'd601980999, 32'd603411447, 32'd604848709,
        32'd606292835, 32'd607743134, 32'd609200759, 32'd610666139,
        32'd612138586, 32'd613617774, 32'd615103750, 32'd616597700,
        32'd618098925, 32'd619606327, 32'd621122256, 32'd622644458,
        32'd624175308, 32'd625712530, 32'd627258129, 32'd628811778,
        32'd630372348, 32'd631940684, 32'd633517645, 32'd635102496,
        32'd636695297, 32'd638296514, 32'd639904168, 32'd641520352
    },
    parameter logic [32*32-1:0] K_RISE_PPB = {
        32'd577366205, 32'd578823287, 32'd580287405, 32'd581758610,
        32'd583236953, 32'd584722146, 32'd586214578, 32'd587713957,
        32'd589220679, 32'd590734099, 32'd592254963, 32'd593784031,
        32'd595320306, 32'd596863482, 32'd598413964, 32'd599972521,
        32'd601538857, 32'd603111937, 32'd604693266, 32'd606281807,
        32'd607878716, 32'd609482945, 32'd611095291, 32'd612716565,
        32'd614344577, 32'd615981264, 32'd617626314, 32'd619279790,
        32'd620942143, 32'd622612282, 32'd624290260, 32'd625976132
    },
    parameter logic [32*32-1:0] K_CENTRE_PPB = {
        32'd595723539, 32'd597117237, 32'd598517830, 32'd599925009,
        32'd601338821, 32'd602759675, 32'd604187259, 32'd605621255,
        32'd607062443, 32'd608510136, 32'd609964750, 32'd611427457,
        32'd612896820, 32'd614372885, 32'd615856077, 32'd617346829,
        32'd618845198, 32'd620349704, 32'd621862316, 32'd623381546,
        32'd624909388, 32'd626443561, 32'd627986074, 32'd629536598,
        32'd631094001, 32'd632659530, 32'd634232845, 32'd635814408,
        32'd637404692, 32'd639002134, 32'd640607193, 32'd642219511
    },
    parameter real OFFSET_V = 2.750000e-04,
    parameter real RESOLVE_TAU_S = 6.270500e-07,
    parameter real RESOLVE_SWING_V = 3.162278e-02,
    parameter real SUPPLY_KICK = 1.246833e-02,
    parameter real CHARGE_CURRENT_A = 2.353025e-07,
    parameter real CAPACITANCE_F = 5.439250e-12,
    parameter real SCHMITT_V = 1.378320e+00,
    parameter real TAP_TAU_S = 1.848800e-07,
    parameter real PROPAGATION_S = 2.700000e-09,
    parameter real BIAS_LOSS_V = 1.000440e+00,
    parameter real STEP_NS = 10.0
) (
    input  real        vdd,
    input  real        vref,
    input  logic [4:0] trim,
    input  logic       test_mode,
    input  logic       centre,
    output logic       vdd_ok,
    output logic       rst_n
);

    // figures that a testbench may move at run time: a mismatch sample's
    // offset and each code's relative ratio error, or a slower comparator
    real offset_v = OFFSET_V;
    real resolve_tau_s = RESOLVE_TAU_S;
    real resolve_swing_v = RESOLVE_SWING_V;
    real divider_error [32];

    initial begin
        for (int code = 0; code < 32; code++) divider_error[code] = 0.0;
    end

    // divider ratio at a code, with its mismatch
    function automatic real ratio(input logic [32*32-1:0] table_ppb, input logic [4:0] code);
        return real'(table_ppb[32*code +: 32]) * 1.0e-9 * (1.0 + divider_error[code]);
    endfunction

    function automatic real falling_threshold(input logic [4:0] code, input real reference);
        return (reference + offset_v) / ratio(K_FALL_PPB, code);
    endfunction

    function automatic real rising_threshold(input logic [4:0] code, input real reference);
        return (reference + offset_v) / ratio(K_RISE_PPB, code);
    endfunction

    function automatic real centred_threshold(input logic [4:0] code, input real reference);
        return (reference + offset_v) / ratio(K_CENTRE_PPB, code);
    endfunction

    // divider tap: k * vdd through a first-order lag
    // comparator: a first-order stage limited to its swing
    // Its input-referred state relaxes toward the overdrive with time
    // constant tau and is clipped at +-swing, so that from saturation an
    // overdrive resolves in tau * ln(1 + swing / |overdrive|).
    // A change of supply shifts the decision by SUPPLY_KICK volts a volt.
    // The mirror's gate holds that shift outside the clipped state and lets
    // it go with the same time constant.
    real k;
    real tap_v = 0.0;
    real overdrive;
    real state_v;
    real kick_v;
    real last_vdd;
    real decision_v;
    real fell_at_ns;
    logic ok;
    logic bias_lost;

    // Below its own level the bias-loss detector holds ok low and reset
    // asserted, whatever the comparator's inputs.
    assign bias_lost = vdd < BIAS_LOSS_V;
    assign vdd_ok = ok && !bias_lost;

    initial begin
        ok = 1'b0;
        state_v = -RESOLVE_SWING_V;
        kick_v = 0.0;
        last_vdd = 0.0;
        decision_v = -RESOLVE_SWING_V;
        fell_at_ns = 0.0;
    end

    always #(STEP_NS) begin
        real previous_v;

        // The logic raises centre only in test mode, where the falling
        // ratio holds, so the centred ratio has no rising counterpart.
        if (centre) k = ratio(K_CENTRE_PPB, trim);
        else if (ok || test_mode) k = ratio(K_FALL_PPB, trim);
        else k = ratio(K_RISE_PPB, trim);
        if (TAP_TAU_S > 0.0) tap_v = k * vdd + (tap_v - k * vdd) * $exp(-STEP_NS * 1.0e-9 / TAP_TAU_S);
        else tap_v = k * vdd;

        previous_v = decision_v;
        if (bias_lost) begin
            state_v = -resolve_swing_v;
            kick_v = 0.0;
        end else begin
            overdrive = tap_v - (vref + offset_v);
            state_v = overdrive + (state_v - overdrive) * $exp(-STEP_NS * 1.0e-9 / resolve_tau_s);
            if (state_v > resolve_swing_v) state_v = resolve_swing_v;
            if (state_v < -resolve_swing_v) state_v = -resolve_swing_v;
            kick_v = kick_v * $exp(-STEP_NS * 1.0e-9 / resolve_tau_s) + SUPPLY_KICK * (vdd - last_vdd);
        end
        last_vdd = vdd;
        decision_v = state_v + kick_v;

        // instant of a falling decision within the step, for the reset's timing
        if (ok && decision_v <= 0.0) begin
            fell_at_ns = $realtime - STEP_NS;
            if (previous_v > 0.0) fell_at_ns = fell_at_ns + STEP_NS * previous_v / (previous_v - decision_v);
        end
        ok <= decision_v > 0.0;
    end

    // reset delay: I_ch charges C to V_ST after the last rising trip
    // A fall of ok or a loss of bias empties the capacitor at once. Reset
    // follows a fall of ok after the delay cell's propagation even if ok
    // returns meanwhile, since the discharge latch holds until the capacitor
    // is empty; a loss of bias asserts it at once. The propagation is
    // counted from the comparator's decision within its step, and reset is
    // scheduled at the exact instant rather than on the next step.
    real ramp_v;
    real assert_at_ns;
    logic asserting;

    initial begin
        rst_n = 1'b0;
        ramp_v = 0.0;
        assert_at_ns = 0.0;
        asserting = 1'b0;
    end

    always #(STEP_NS) begin
        if (!ok || bias_lost) begin
            ramp_v = 0.0;
        end else if (ramp_v < SCHMITT_V) begin
            ramp_v = ramp_v + CHARGE_CURRENT_A / CAPACITANCE_F * STEP_NS * 1.0e-9;
        end

        if (bias_lost) begin
            asserting = 1'b0;
            rst_n <= 1'b0;
        end else if (rst_n && !ok && !asserting) begin
            asserting = 1'b1;
            assert_at_ns = fell_at_ns + PROPAGATION_S * 1.0e9;
        end

        if (asserting && assert_at_ns < $realtime + STEP_NS) begin
            asserting = 1'b0;
            if (assert_at_ns <= $realtime) rst_n <= 1'b0;
            else rst_n <= #(assert_at_ns - $realtime) 1'b0;
        end else if (!asserting && !bias_lost) begin
            rst_n <= ok && ramp_v >= SCHMITT_V;
        end
    end

endmodule
