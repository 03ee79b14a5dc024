// Board reference for the ten-cycle run (a bench aid, not part of the IP). After the first
// divisions, each reference edge is placed LEAD ps ahead of the div edge that the last division foretells (its length over
// its modulus, times the next modulus), so the pump runs at its lock point from the start and
// no lone edge opens the detector. Once armed, the edges are moved STEP ps early and late on
// alternate cycles, the deliberate phase steps whose corrections the bench judges.
`timescale 1ps/1ps
module reference_aligner #(
    parameter integer LEAD = 300,
    parameter integer STEP = 300,
    parameter integer HIGH = 2000,
    parameter integer FOLLOW = 2
) (
    input div,
    input arm,
    input [3:0] p,
    output reg reference
);
    realtime now, last_edge, next_edge;
    real vco_period;
    integer modulus, last_modulus, edges, steps, offset;

    initial begin
        reference = 1'b0;
        edges = 0;
        steps = 0;
    end

    // p still holds the modulus of the division that starts at this edge
    always @(posedge div) begin
        now = $realtime;
        modulus = 16 + p;
        if (edges >= FOLLOW) begin
            vco_period = (now - last_edge) / last_modulus;
            offset = 0;
            if (arm) begin
                steps = steps + 1;
                offset = (steps % 2) ? STEP : -STEP;
            end
            next_edge = now + modulus * vco_period - LEAD - offset;
        end else begin
            // the first divisions come while the tank starts, so the reference just follows them
            next_edge = now + 1;
        end
        fork
            begin
                #(next_edge - now) reference = 1'b1;
                #HIGH reference = 1'b0;
            end
        join_none
        last_edge = now;
        last_modulus = modulus;
        edges = edges + 1;
    end
endmodule
