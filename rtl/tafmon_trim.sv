module tafmon_trim #(
    parameter int BITS = 5,
    parameter int SETTLE_CYCLES = 16
) (
    input  logic            clk,
    input  logic            test_rst_n,
    input  logic            test_mode,
    input  logic            vdd_ok,
    input  logic [BITS-1:0] fuse,
    output logic [BITS-1:0] trim,
    output logic [BITS-1:0] fuse_code,
    output logic            centre,
    output logic            done
);

    localparam logic [BITS-1:0] MIDSCALE = 1 << (BITS - 1);
    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

    // reset source
    // The search runs only in test mode, from the tester's reset; outside test
    // mode it is held in reset whatever the clock does. The gate sits ahead of
    // a synchroniser, so release is always on a clock edge.
    logic reset_source_n;
    logic [1:0] reset_sync;
    logic search_rst_n;

    assign reset_source_n = test_mode & test_rst_n;

    always_ff @(posedge clk or negedge reset_source_n) begin
        if (!reset_source_n) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign search_rst_n = reset_sync[1];

    // comparator synchroniser
    logic [1:0] ok_sync;

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            ok_sync <= '0;
        end else begin
            ok_sync <= {ok_sync[0], vdd_ok};
        end
    end

    // successive approximation
    // Each trial is held for SETTLE_CYCLES so that the comparator resolves a
    // small overdrive from either saturated state before the synchronised
    // decision is taken on the last cycle.
    logic [BITS-1:0] code;
    logic [BITS-1:0] trial_bit;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            code      <= '0;
            trial_bit <= MIDSCALE;
            count     <= '0;
            done      <= 1'b0;
        end else if (!done) begin
            if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                count <= '0;
                if (ok_sync[1]) begin
                    code <= code | trial_bit;
                end
                trial_bit <= trial_bit >> 1;
                if (trial_bit == BITS'(1)) begin
                    done <= 1'b1;
                end
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // outputs
    // A blank fuse word reads as midscale, the untrimmed code. The centring
    // segment is in while the tester owns the macro, so that the search ends
    // on the code whose falling threshold is nearest the target.
    assign fuse_code = code ^ MIDSCALE;
    assign centre = test_mode;
    assign trim = test_mode ? (code | trial_bit) : (fuse ^ MIDSCALE);

endmodule
