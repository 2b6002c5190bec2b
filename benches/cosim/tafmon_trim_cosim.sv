// d_cosim through Verilator reorders ports, so the bench sees one input and
// one output vector: in = {clk, test_rst_n, test_mode, rst_n, vdd_ok, fuse[4:0]},
// out = {trim[4:0], fuse_code[4:0], done}.
module tafmon_trim_cosim (
    input  logic [9:0]  in,
    output logic [10:0] out
);

    tafmon_trim trim_logic (
        .clk        (in[9]),
        .test_rst_n (in[8]),
        .test_mode  (in[7]),
        .rst_n      (in[6]),
        .vdd_ok     (in[5]),
        .fuse       (in[4:0]),
        .trim       (out[10:6]),
        .fuse_code  (out[5:1]),
        .done       (out[0])
    );

endmodule
