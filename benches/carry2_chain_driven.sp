* carry2_chain_driven: the four-stage chain of carry2_chain with its operand pins driven by cells

.param vdd=3.0

* supply
vvdd vdd 0 {vdd}

* block CLK, which each trial sets, through the clock buffer that drives CLK of all four stages
vclk_in clk_in 0 pwl(0 0 1 0)
xclk clk_in 0 0 vdd vdd clk gisel_buf_4

* Operands 0x55 and 0xAA as ideal levels, with only bit 0 of B changing, to 0xAB in the second addition,
* while CLK is low; each trial sets it.
va1 a1 0 0
vb1 b1 0 {vdd}
va0 a0 0 {vdd}
vb0 b0 0 0
vb0_first b0_first 0 pwl(0 0 1 0)

* Each stage has its own operand drivers, a gisel_buf_4 on each true pin and a gisel_inv_1 on each
* complement, both fed from the ideal level of the true bit. The true nets also carry the A and B inputs
* of the two full adders of the stage's bits, as in gisel_adder8, and the complements nothing else.

* operand drivers of stage 0
xbuf0_a1 a1 0 0 vdd vdd s0_a1 gisel_buf_4
xinv0_a1 a1 0 0 vdd vdd s0_a1_n gisel_inv_1
xbuf0_b1 b1 0 0 vdd vdd s0_b1 gisel_buf_4
xinv0_b1 b1 0 0 vdd vdd s0_b1_n gisel_inv_1
xbuf0_a0 a0 0 0 vdd vdd s0_a0 gisel_buf_4
xinv0_a0 a0 0 0 vdd vdd s0_a0_n gisel_inv_1
xbuf0_b0 b0_first 0 0 vdd vdd s0_b0 gisel_buf_4
xinv0_b0 b0_first 0 0 vdd vdd s0_b0_n gisel_inv_1

* operand drivers of stage 1
xbuf1_a1 a1 0 0 vdd vdd s1_a1 gisel_buf_4
xinv1_a1 a1 0 0 vdd vdd s1_a1_n gisel_inv_1
xbuf1_b1 b1 0 0 vdd vdd s1_b1 gisel_buf_4
xinv1_b1 b1 0 0 vdd vdd s1_b1_n gisel_inv_1
xbuf1_a0 a0 0 0 vdd vdd s1_a0 gisel_buf_4
xinv1_a0 a0 0 0 vdd vdd s1_a0_n gisel_inv_1
xbuf1_b0 b0 0 0 vdd vdd s1_b0 gisel_buf_4
xinv1_b0 b0 0 0 vdd vdd s1_b0_n gisel_inv_1

* operand drivers of stage 2
xbuf2_a1 a1 0 0 vdd vdd s2_a1 gisel_buf_4
xinv2_a1 a1 0 0 vdd vdd s2_a1_n gisel_inv_1
xbuf2_b1 b1 0 0 vdd vdd s2_b1 gisel_buf_4
xinv2_b1 b1 0 0 vdd vdd s2_b1_n gisel_inv_1
xbuf2_a0 a0 0 0 vdd vdd s2_a0 gisel_buf_4
xinv2_a0 a0 0 0 vdd vdd s2_a0_n gisel_inv_1
xbuf2_b0 b0 0 0 vdd vdd s2_b0 gisel_buf_4
xinv2_b0 b0 0 0 vdd vdd s2_b0_n gisel_inv_1

* operand drivers of stage 3
xbuf3_a1 a1 0 0 vdd vdd s3_a1 gisel_buf_4
xinv3_a1 a1 0 0 vdd vdd s3_a1_n gisel_inv_1
xbuf3_b1 b1 0 0 vdd vdd s3_b1 gisel_buf_4
xinv3_b1 b1 0 0 vdd vdd s3_b1_n gisel_inv_1
xbuf3_a0 a0 0 0 vdd vdd s3_a0 gisel_buf_4
xinv3_a0 a0 0 0 vdd vdd s3_a0_n gisel_inv_1
xbuf3_b0 b0 0 0 vdd vdd s3_b0 gisel_buf_4
xinv3_b0 b0 0 0 vdd vdd s3_b0_n gisel_inv_1

* stage 0: carry-in from a tielo and a tiehi, and EN from a tiehi of its own, as in the block
xci_lo ci0 0 0 vdd vdd gisel_tielo_1
xci_n_hi ci0_n 0 0 vdd vdd gisel_tiehi_1
xen_hi en0 0 0 vdd vdd gisel_tiehi_1

* the four stages, each later one with its carry pair and its EN from the stage below
xs0 s0_a1 s0_b1 s0_a0 s0_b0 ci0 s0_a1_n s0_b1_n s0_a0_n s0_b0_n ci0_n clk en0 0 0 vdd vdd co0 co0_n gisel_carry2_1
xs1 s1_a1 s1_b1 s1_a0 s1_b0 co0 s1_a1_n s1_b1_n s1_a0_n s1_b0_n co0_n clk en1 0 0 vdd vdd co1 co1_n gisel_carry2_1
xs2 s2_a1 s2_b1 s2_a0 s2_b0 co1 s2_a1_n s2_b1_n s2_a0_n s2_b0_n co1_n clk en2 0 0 vdd vdd co2 co2_n gisel_carry2_1
xs3 s3_a1 s3_b1 s3_a0 s3_b0 co2 s3_a1_n s3_b1_n s3_a0_n s3_b0_n co2_n clk en3 0 0 vdd vdd co3 co3_n gisel_carry2_1
xfwd1 co0 co0_n 0 0 vdd vdd en1 gisel_nand2_1
xfwd2 co1 co1_n 0 0 vdd vdd en2 gisel_nand2_1
xfwd3 co2 co2_n 0 0 vdd vdd en3 gisel_nand2_1

* The full adders of the sum: bit 2k on a0, b0 and the carry into stage k, bit 2k+1 on a1, b1 and the
* carry out of bit 2k. The sums carry 10 fF each, as a block output does.
xsum0 s0_a0 s0_b0 ci0 0 0 vdd vdd c1 sum0 gisel_fa_1
xsum1 s0_a1 s0_b1 c1 0 0 vdd vdd c1_out sum1 gisel_fa_1
xsum2 s1_a0 s1_b0 co0 0 0 vdd vdd c3 sum2 gisel_fa_1
xsum3 s1_a1 s1_b1 c3 0 0 vdd vdd c3_out sum3 gisel_fa_1
xsum4 s2_a0 s2_b0 co1 0 0 vdd vdd c5 sum4 gisel_fa_1
xsum5 s2_a1 s2_b1 c5 0 0 vdd vdd c5_out sum5 gisel_fa_1
xsum6 s3_a0 s3_b0 co2 0 0 vdd vdd c7 sum6 gisel_fa_1
xsum7 s3_a1 s3_b1 c7 0 0 vdd vdd c7_out sum7 gisel_fa_1

csum0 sum0 0 10f
csum1 sum1 0 10f
csum2 sum2 0 10f
csum3 sum3 0 10f
csum4 sum4 0 10f
csum5 sum5 0 10f
csum6 sum6 0 10f
csum7 sum7 0 10f

* Each carry line below the last stage carries 5 fF of wire. CO carries the next stage's full adder of
* the sum, and CO_N a full adder's carry input, as in carry2_chain, so that both carry the heavier load.
xfa0_n vdd 0 co0_n 0 0 vdd vdd fa0_n_cout fa0_n_sum gisel_fa_1
cfa0_n_cout fa0_n_cout 0 11f
xfa1_n vdd 0 co1_n 0 0 vdd vdd fa1_n_cout fa1_n_sum gisel_fa_1
cfa1_n_cout fa1_n_cout 0 11f
xfa2_n vdd 0 co2_n 0 0 vdd vdd fa2_n_cout fa2_n_sum gisel_fa_1
cfa2_n_cout fa2_n_cout 0 11f
cwire0 co0 0 5f
cwire0_n co0_n 0 5f
cwire1 co1 0 5f
cwire1_n co1_n 0 5f
cwire2 co2 0 5f
cwire2_n co2_n 0 5f

* The last stage's pair drives DONE, the block's carry-out inverter on each line and 5 fF of wire. The
* block's outputs DONE, CO and CO_N carry 10 fF each.
xdone co3 co3_n 0 0 vdd vdd done gisel_nand2_1
xout co3 0 0 vdd vdd out_n gisel_inv_2
xout_n co3_n 0 0 vdd vdd out gisel_inv_2
cdone done 0 10f
cout out 0 10f
cout_n out_n 0 10f
cwire3 co3 0 5f
cwire3_n co3_n 0 5f

.include carry2_chain.inc
.end
