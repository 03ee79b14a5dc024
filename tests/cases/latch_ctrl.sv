// A stand-in top whose enable holds a transparent latch, for the synthesis check's test
module kutiq_ctrl (
    input  logic       enable,
    input  logic [3:0] d,
    output logic [3:0] q
);

    always_comb
        if (enable)
            q = d;

endmodule
