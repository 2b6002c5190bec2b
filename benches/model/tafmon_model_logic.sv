`timescale 1ns / 1ps

// the macro's model and the trim logic wired as on the chip, with the
// reference following the supply until it settles at 1.000 V
module tafmon_model_logic (
    input  real        vdd,
    input  logic       clk,
    input  logic       test_rst_n,
    input  logic       test_mode,
    input  logic [4:0] fuse,
    output logic       vdd_ok,
    output logic       rst_n,
    output logic [4:0] trim,
    output logic [4:0] fuse_code,
    output logic       centre,
    output logic       done
);

    real vref;

    always @* vref = vdd < 1.0 ? vdd : 1.0;

    tafmon_model_corner macro (
        .vdd       (vdd),
        .vref      (vref),
        .trim      (trim),
        .test_mode (test_mode),
        .centre    (centre),
        .vdd_ok    (vdd_ok),
        .rst_n     (rst_n)
    );

    tafmon_trim trim_logic (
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

endmodule
