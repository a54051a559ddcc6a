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
    reg decided;

    always @(posedge CLK or negedge CLK or posedge EN)
        if (!CLK) begin
            CO <= 1'b1;
            CO_N <= 1'b1;
            decided <= 1'b0;
        end else if (EN && !decided) begin
            CO <= A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI);
            CO_N <= ~(A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI));
            decided <= 1'b1;
        end

    specify
        // preset cell_rise and rising_edge cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 8 fF; an output only falls from EN
        (CLK => CO) = (1.192, 0.346);
        (CLK => CO_N) = (1.191, 0.342);
        (EN => CO) = 0.339;
        (EN => CO_N) = 0.333;
        // setup_rising and hold_rising rise_constraint and fall_constraint of gisel__tt_027C_3v00 at clock pin slew 0.5 ns and data slew 0.5 ns
        $setuphold(posedge CLK, posedge A1, 0.300, 0.349);
        $setuphold(posedge CLK, negedge A1, 0.310, 0.339);
        $setuphold(posedge CLK, posedge B1, 0.302, 0.347);
        $setuphold(posedge CLK, negedge B1, 0.312, 0.338);
        $setuphold(posedge CLK, posedge A0, 0.097, 0.180);
        $setuphold(posedge CLK, negedge A0, 0.142, 0.110);
        $setuphold(posedge CLK, posedge B0, 0.097, 0.180);
        $setuphold(posedge CLK, negedge B0, 0.142, 0.110);
        $setuphold(posedge EN, posedge CI, -0.411, 0.152);
        $setuphold(posedge EN, negedge CI, -0.381, -0.107);
        $setuphold(posedge CLK, posedge A1_N, 0.310, 0.339);
        $setuphold(posedge CLK, negedge A1_N, 0.300, 0.349);
        $setuphold(posedge CLK, posedge B1_N, 0.312, 0.338);
        $setuphold(posedge CLK, negedge B1_N, 0.302, 0.347);
        $setuphold(posedge CLK, posedge A0_N, 0.142, 0.110);
        $setuphold(posedge CLK, negedge A0_N, 0.097, 0.180);
        $setuphold(posedge CLK, posedge B0_N, 0.142, 0.110);
        $setuphold(posedge CLK, negedge B0_N, 0.097, 0.180);
        $setuphold(posedge EN, posedge CI_N, -0.381, -0.107);
        $setuphold(posedge EN, negedge CI_N, -0.411, 0.152);
    endspecify
endmodule
`endcelldefine
