// d_cosim through Verilator reorders ports, so the bench sees one input and
// one output vector: in = {clk, test_rst_n, test_mode, vdd_ok, fuse[4:0]},
// out = {trim[4:0], fuse_code[4:0], centre, done}.
module tafmon_trim_cosim (
    input  logic [8:0]  in,
    output logic [11:0] out
);

    tafmon_trim trim_logic (
        .clk        (in[8]),
        .test_rst_n (in[7]),
        .test_mode  (in[6]),
        .vdd_ok     (in[5]),
        .fuse       (in[4:0]),
        .trim       (out[11:7]),
        .fuse_code  (out[6:2]),
        .centre     (out[1]),
        .done       (out[0])
    );

endmodule
