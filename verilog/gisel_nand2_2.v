// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_nand2_2 (
    input A,
    input B,
    output Y
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign Y = ~(A&B);

    specify
        // cell_rise and cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 16 fF
        (A => Y) = (0.180, 0.199);
        (B => Y) = (0.190, 0.193);
    endspecify
endmodule
`endcelldefine
