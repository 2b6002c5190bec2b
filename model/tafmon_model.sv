`timescale 1ns / 1ps

// Real-number model of tafmon. Each divider ratio is held in parts per
// billion, one 32-bit word a code with code 0 in the lowest word, because
// Icarus takes no unpacked array parameters.
module tafmon_model #(
    parameter logic [32*32-1:0] K_FALL_PPB = {32{32'd617283951}},
    parameter logic [32*32-1:0] K_RISE_PPB = {32{32'd600000000}},
    parameter real OFFSET_V = 0.0,
    parameter real RESOLVE_TAU_S = 0.42e-6,
    parameter real RESOLVE_SWING_V = 0.055,
    parameter real CHARGE_CURRENT_A = 46e-9,
    parameter real CAPACITANCE_F = 3.1e-12,
    parameter real SCHMITT_V = 0.5,
    parameter real BIAS_LOSS_V = 0.9,
    parameter real STEP_NS = 10.0
) (
    input  real        vdd,
    input  real        vref,
    input  logic [4:0] trim,
    input  logic       test_mode,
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

    // comparator: a first-order stage limited to its swing
    // Its input-referred state relaxes toward the overdrive with time
    // constant tau and is clipped at +-swing, so that from saturation an
    // overdrive resolves in tau * ln(1 + swing / |overdrive|).
    real k;
    real overdrive;
    real state_v;
    logic bias_lost;

    // Below its own level the bias-loss detector holds ok low and reset
    // asserted, whatever the comparator's inputs.
    assign bias_lost = vdd < BIAS_LOSS_V;

    initial begin
        vdd_ok = 1'b0;
        state_v = -RESOLVE_SWING_V;
    end

    always #(STEP_NS) begin
        if (bias_lost) begin
            state_v = -resolve_swing_v;
        end else begin
            // falling ratio while ok is high or in test mode
            k = (vdd_ok || test_mode) ? ratio(K_FALL_PPB, trim) : ratio(K_RISE_PPB, trim);
            overdrive = k * vdd - (vref + offset_v);
            state_v = overdrive + (state_v - overdrive) * $exp(-STEP_NS * 1.0e-9 / resolve_tau_s);
            if (state_v > resolve_swing_v) state_v = resolve_swing_v;
            if (state_v < -resolve_swing_v) state_v = -resolve_swing_v;
        end
        vdd_ok <= state_v > 0.0;
    end

    // reset delay: I_ch charges C to V_ST after the last rising trip
    // A fall of ok or a loss of bias empties the capacitor at once.
    real ramp_v;

    initial begin
        rst_n = 1'b0;
        ramp_v = 0.0;
    end

    always #(STEP_NS) begin
        if (!vdd_ok || bias_lost) begin
            ramp_v = 0.0;
        end else if (ramp_v < SCHMITT_V) begin
            ramp_v = ramp_v + CHARGE_CURRENT_A / CAPACITANCE_F * STEP_NS * 1.0e-9;
        end
        rst_n <= vdd_ok && !bias_lost && ramp_v >= SCHMITT_V;
    end

endmodule
