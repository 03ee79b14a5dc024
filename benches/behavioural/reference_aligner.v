// Board reference for the ten-cycle run (a bench aid, not part of the IP). Each reference edge
// is placed ADVANCE ps ahead of the div edge that the last division foretells (its length over
// its modulus, times the next modulus), so the pump runs at its lock point and no lone edge
// opens the detector. Once armed, the edges are moved STEP ps early and late on alternate
// cycles, the deliberate phase steps whose corrections the bench judges.
`timescale 1ps/1ps
module reference_aligner #(
    parameter integer ADVANCE = 300,
    parameter integer STEP = 300,
    parameter integer HIGH = 2000,
    parameter integer PERIOD = 10000,
    parameter integer IGNORE = 1000
) (
    input div,
    input arm,
    input [3:0] p,
    output reg reference
);
    realtime now, last_edge, next_edge;
    real vco_period;
    integer modulus, last_modulus, edges, steps, offset;
    reg regular, foretold;

    // The detector wakes from the operating point with DN set, so one early edge clears it
    initial begin
        reference = 1'b0;
        edges = 0;
        steps = 0;
        foretold = 1'b0;
        #100 reference = 1'b1;
        #HIGH reference = 1'b0;
    end

    // div starts high at the operating point, which is no edge. The first divisions come
    // while the tank starts and are short, so until one lasts about a reference period the
    // reference just follows div. p still holds the modulus of the division that starts here.
    always @(posedge div) if ($realtime >= IGNORE) begin
        now = $realtime;
        modulus = 16 + p;
        regular = edges > 0 && now - last_edge > 0.9 * PERIOD && now - last_edge < 1.1 * PERIOD;
        if (regular) begin
            vco_period = (now - last_edge) / last_modulus;
            offset = 0;
            if (arm) begin
                steps = steps + 1;
                offset = (steps % 2) ? STEP : -STEP;
            end
            next_edge = now + modulus * vco_period - ADVANCE - offset;
        end
        if (!foretold) begin
            fork
                begin
                    #1 reference = 1'b1;
                    #HIGH reference = 1'b0;
                end
            join_none
        end
        if (regular) begin
            fork
                begin
                    #(next_edge - now) reference = 1'b1;
                    #HIGH reference = 1'b0;
                end
            join_none
        end
        foretold = regular;
        last_edge = now;
        last_modulus = modulus;
        edges = edges + 1;
    end
endmodule
