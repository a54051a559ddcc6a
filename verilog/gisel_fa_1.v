// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_fa_1 (
    input A,
    input B,
    input CI,
    output COUT,
    output SUM
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign COUT = (A&B)|(A&CI)|(B&CI);
    assign SUM = A^B^CI;

    specify
        // cell_rise and cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 8 fF
        (A => COUT) = (0.415, 0.488);
        (B => COUT) = (0.438, 0.477);
        (CI => COUT) = (0.397, 0.447);
        (A => SUM) = (0.789, 0.781);
        (B => SUM) = (0.774, 0.749);
        (CI => SUM) = (0.733, 0.740);
    endspecify
endmodule
`endcelldefine
