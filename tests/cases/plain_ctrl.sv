// A stand-in top with one register and no latch, for the synthesis check's test
module kutiq_ctrl (
    input  logic       clk,
    input  logic [3:0] d,
    output logic [3:0] q
);

    always_ff @(posedge clk)
        q <= d;

endmodule
