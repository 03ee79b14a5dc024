// Board reference for the ten-cycle run (a bench aid, not part of the IP). Until armed, each
// reference edge follows a div edge, so the pump runs from the operating point with almost
// no phase error. Once armed, the next div edge sets the phase of a steady 100 MHz reference,
// and the loop runs on in lock without a second run to find the divider's timing.
`timescale 1ps/1ps
module reference_aligner(input div, input arm, output reg reference);
    parameter integer PERIOD = 10000;
    parameter integer LEAD = 650;
    parameter integer HIGH = 2000;

    reg aligned;
    event start;

    initial begin
        reference = 1'b0;
        aligned = 1'b0;
    end

    always @(posedge div) begin
        if (arm && !aligned) begin
            aligned = 1'b1;
            -> start;
        end else if (!aligned) begin
            reference = 1'b1;
            #HIGH reference = 1'b0;
        end
    end

    always @(start) begin
        #(PERIOD - LEAD);
        forever begin
            reference = 1'b1;
            #(PERIOD / 2) reference = 1'b0;
            #(PERIOD / 2);
        end
    end
endmodule
