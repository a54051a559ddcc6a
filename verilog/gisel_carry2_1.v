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
    output reg CO,
    output reg CO_N
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    always @(posedge CLK or negedge CLK)
        if (CLK) begin
            CO <= A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI);
            CO_N <= ~(A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI));
        end else begin
            CO <= 1'b1;
            CO_N <= 1'b1;
        end

    specify
        // preset cell_rise and rising_edge cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 8 fF
        (CLK => CO) = (0.834, 0.416);
        (CLK => CO_N) = (0.834, 0.415);
        // setup_rising and hold_rising rise_constraint and fall_constraint of gisel__tt_027C_3v00 at CLK slew 0.5 ns and data slew 0.5 ns
        $setup(posedge A1, posedge CLK, 0.314);
        $setup(negedge A1, posedge CLK, 0.314);
        $hold(posedge CLK, posedge A1, 0.393);
        $hold(posedge CLK, negedge A1, 0.393);
        $setup(posedge B1, posedge CLK, 0.311);
        $setup(negedge B1, posedge CLK, 0.311);
        $hold(posedge CLK, posedge B1, 0.394);
        $hold(posedge CLK, negedge B1, 0.394);
        $setup(posedge A0, posedge CLK, 0.164);
        $setup(negedge A0, posedge CLK, 0.154);
        $hold(posedge CLK, posedge A0, -0.114);
        $hold(posedge CLK, negedge A0, -0.099);
        $setup(posedge B0, posedge CLK, 0.164);
        $setup(negedge B0, posedge CLK, 0.159);
        $hold(posedge CLK, posedge B0, -0.114);
        $hold(posedge CLK, negedge B0, -0.104);
        $setup(posedge CI, posedge CLK, 0.164);
        $setup(negedge CI, posedge CLK, 0.154);
        $hold(posedge CLK, posedge CI, -0.111);
        $hold(posedge CLK, negedge CI, -0.101);
        $setup(posedge A1_N, posedge CLK, 0.314);
        $setup(negedge A1_N, posedge CLK, 0.314);
        $hold(posedge CLK, posedge A1_N, 0.393);
        $hold(posedge CLK, negedge A1_N, 0.393);
        $setup(posedge B1_N, posedge CLK, 0.311);
        $setup(negedge B1_N, posedge CLK, 0.311);
        $hold(posedge CLK, posedge B1_N, 0.394);
        $hold(posedge CLK, negedge B1_N, 0.394);
        $setup(posedge A0_N, posedge CLK, 0.154);
        $setup(negedge A0_N, posedge CLK, 0.164);
        $hold(posedge CLK, posedge A0_N, -0.099);
        $hold(posedge CLK, negedge A0_N, -0.114);
        $setup(posedge B0_N, posedge CLK, 0.159);
        $setup(negedge B0_N, posedge CLK, 0.164);
        $hold(posedge CLK, posedge B0_N, -0.104);
        $hold(posedge CLK, negedge B0_N, -0.114);
        $setup(posedge CI_N, posedge CLK, 0.154);
        $setup(negedge CI_N, posedge CLK, 0.164);
        $hold(posedge CLK, posedge CI_N, -0.101);
        $hold(posedge CLK, negedge CI_N, -0.111);
    endspecify
endmodule
`endcelldefine
