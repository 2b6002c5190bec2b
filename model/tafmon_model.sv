`timescale 1ns / 1ps

// Real-number model of tafmon. Each divider ratio is held in parts per
// billion, one 32-bit word a code with code 0 in the lowest word, because
// Icarus takes no unpacked array parameters. The defaults are those of the
// typical corner's package, so that the model alone behaves like the macro
// at tt; tafmon_model_corner binds the package of another corner.
module tafmon_model #(
    parameter logic [32*32-1:0] K_FALL_PPB = {
        32'd594893553, 32'd596289766, 32'd597693263, 32'd599103382,
        32'd600520171, 32'd601944038, 32'd603374310, 32'd604811396,
        32'd606255710, 32'd607706201, 32'd609164020, 32'd610629596,
        32'd612101866, 32'd613581253, 32'd615067052, 32'd616561204,
        32'd618062251, 32'd619569857, 32'd621085608, 32'd622608405,
        32'd624139078, 32'd625676513, 32'd627222327, 32'd628775799,
        32'd630336587, 32'd631905143, 32'd633481927, 32'd635066599,
        32'd636660031, 32'd638261070, 32'd639868955, 32'd641484961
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
        32'd594893553, 32'd596289766, 32'd597693263, 32'd599103382,
        32'd600520171, 32'd601944038, 32'd603374310, 32'd604811396,
        32'd606255710, 32'd607706201, 32'd609164020, 32'd610629596,
        32'd612101866, 32'd613581253, 32'd615067052, 32'd616561204,
        32'd618062251, 32'd619569857, 32'd621085608, 32'd622608405,
        32'd624139078, 32'd625676513, 32'd627222327, 32'd628775799,
        32'd630336587, 32'd631905143, 32'd633481927, 32'd635066599,
        32'd636660031, 32'd638261070, 32'd639868955, 32'd641484961
    },
    parameter real OFFSET_V = 2.750000e-04,
    parameter real RESOLVE_TAU_S = 6.208541e-07,
    parameter real RESOLVE_SWING_V = 4.466836e-02,
    parameter real CHARGE_CURRENT_A = 2.179843e-07,
    parameter real CAPACITANCE_F = 6.083050e-12,
    parameter real SCHMITT_V = 1.177610e+00,
    parameter real TAP_TAU_S = 0.0,
    parameter real PROPAGATION_S = 0.0,
    parameter real BIAS_LOSS_V = 9.493270e-01,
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
    real k;
    real tap_v = 0.0;
    real overdrive;
    real state_v;
    logic ok;
    logic bias_lost;

    // Below its own level the bias-loss detector holds ok low and reset
    // asserted, whatever the comparator's inputs.
    assign bias_lost = vdd < BIAS_LOSS_V;
    assign vdd_ok = ok && !bias_lost;

    initial begin
        ok = 1'b0;
        state_v = -RESOLVE_SWING_V;
    end

    always #(STEP_NS) begin
        // The logic raises centre only in test mode, where the falling
        // ratio holds, so the centred ratio has no rising counterpart.
        if (centre) k = ratio(K_CENTRE_PPB, trim);
        else if (ok || test_mode) k = ratio(K_FALL_PPB, trim);
        else k = ratio(K_RISE_PPB, trim);
        if (TAP_TAU_S > 0.0) tap_v = k * vdd + (tap_v - k * vdd) * $exp(-STEP_NS * 1.0e-9 / TAP_TAU_S);
        else tap_v = k * vdd;

        if (bias_lost) begin
            state_v = -resolve_swing_v;
        end else begin
            overdrive = tap_v - (vref + offset_v);
            state_v = overdrive + (state_v - overdrive) * $exp(-STEP_NS * 1.0e-9 / resolve_tau_s);
            if (state_v > resolve_swing_v) state_v = resolve_swing_v;
            if (state_v < -resolve_swing_v) state_v = -resolve_swing_v;
        end
        ok <= state_v > 0.0;
    end

    // reset delay: I_ch charges C to V_ST after the last rising trip
    // A fall of ok or a loss of bias empties the capacitor at once. Reset
    // follows a fall of ok after the delay cell's propagation even if ok
    // returns meanwhile, since the discharge latch holds until the capacitor
    // is empty; a loss of bias asserts it at once.
    real ramp_v;
    real assert_left_s;
    logic asserting;

    initial begin
        rst_n = 1'b0;
        ramp_v = 0.0;
        assert_left_s = 0.0;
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
            assert_left_s = PROPAGATION_S - STEP_NS * 1.0e-9;
        end else if (asserting) begin
            assert_left_s = assert_left_s - STEP_NS * 1.0e-9;
        end

        if (asserting && assert_left_s <= 0.0) begin
            asserting = 1'b0;
            rst_n <= 1'b0;
        end else if (!asserting && !bias_lost) begin
            rst_n <= ok && ramp_v >= SCHMITT_V;
        end
    end

endmodule
