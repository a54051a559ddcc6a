// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_carry2_1 (
    input A1,
    input B1,
    input A0,
    input B0,
    input CI,
    input A1_N,
    input B1_N,
    input A0_N,
    input B0_N,
    input CI_N,
    input CLK,
    input EN,
    output reg CO,
    output reg CO_N
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    always @(posedge CLK or negedge CLK or posedge EN)
        if (!CLK) begin
            CO <= 1'b1;
            CO_N <= 1'b1;
        end else if (EN) begin
            CO <= A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI);
            CO_N <= ~(A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI));
        end

    specify
        // preset cell_rise and rising_edge cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 8 fF; an output only falls from EN
        (CLK => CO) = (1.497, 0.331);
        (CLK => CO_N) = (1.496, 0.326);
        (EN => CO) = 0.326;
        (EN => CO_N) = 0.322;
        // setup_rising and hold_rising rise_constraint and fall_constraint of gisel__tt_027C_3v00 at clock pin slew 0.5 ns and data slew 0.5 ns
        $setuphold(posedge CLK, posedge A1, 0.327, 0.366);
        $setuphold(posedge CLK, negedge A1, 0.337, 0.356);
        $setuphold(posedge CLK, posedge B1, 0.325, 0.364);
        $setuphold(posedge CLK, negedge B1, 0.340, 0.354);
        $setuphold(posedge CLK, posedge A0, 0.195, 0.263);
        $setuphold(posedge CLK, negedge A0, 0.230, 0.228);
        $setuphold(posedge CLK, posedge B0, 0.195, 0.263);
        $setuphold(posedge CLK, negedge B0, 0.230, 0.228);
        $setuphold(posedge EN, posedge CI, -0.364, 0.258);
        $setuphold(posedge EN, negedge CI, -0.339, 0.207);
        $setuphold(posedge CLK, posedge A1_N, 0.337, 0.356);
        $setuphold(posedge CLK, negedge A1_N, 0.327, 0.366);
        $setuphold(posedge CLK, posedge B1_N, 0.340, 0.354);
        $setuphold(posedge CLK, negedge B1_N, 0.325, 0.364);
        $setuphold(posedge CLK, posedge A0_N, 0.230, 0.228);
        $setuphold(posedge CLK, negedge A0_N, 0.195, 0.263);
        $setuphold(posedge CLK, posedge B0_N, 0.230, 0.228);
        $setuphold(posedge CLK, negedge B0_N, 0.195, 0.263);
        $setuphold(posedge EN, posedge CI_N, -0.339, 0.207);
        $setuphold(posedge EN, negedge CI_N, -0.364, 0.258);
    endspecify
endmodule
`endcelldefine
