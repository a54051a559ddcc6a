// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_buf_4 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign X = A;

    specify
        // cell_rise and cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 32 fF
        (A => X) = (0.340, 0.375);
    endspecify
endmodule
`endcelldefine
