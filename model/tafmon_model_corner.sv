`timescale 1ns / 1ps

// the model with the parameters of the corner package compiled beside it
module tafmon_model_corner (
    input  real        vdd,
    input  real        vref,
    input  logic [4:0] trim,
    input  logic       test_mode,
    input  logic       centre,
    output logic       vdd_ok,
    output logic       rst_n
);

    tafmon_model #(
        .K_FALL_PPB       (tafmon_corner::K_FALL_PPB),
        .K_RISE_PPB       (tafmon_corner::K_RISE_PPB),
        .K_CENTRE_PPB     (tafmon_corner::K_CENTRE_PPB),
        .OFFSET_V         (tafmon_corner::OFFSET_V),
        .RESOLVE_TAU_S    (tafmon_corner::RESOLVE_TAU_S),
        .RESOLVE_SWING_V  (tafmon_corner::RESOLVE_SWING_V),
        .SUPPLY_KICK      (tafmon_corner::SUPPLY_KICK),
        .CHARGE_CURRENT_A (tafmon_corner::CHARGE_CURRENT_A),
        .CAPACITANCE_F    (tafmon_corner::CAPACITANCE_F),
        .SCHMITT_V        (tafmon_corner::SCHMITT_V),
        .TAP_TAU_S        (tafmon_corner::TAP_TAU_S),
        .PROPAGATION_S    (tafmon_corner::PROPAGATION_S),
        .BIAS_LOSS_V      (tafmon_corner::BIAS_LOSS_V)
    ) model (
        .vdd       (vdd),
        .vref      (vref),
        .trim      (trim),
        .test_mode (test_mode),
        .centre    (centre),
        .vdd_ok    (vdd_ok),
        .rst_n     (rst_n)
    );

endmodule
