* carry2_chain: four gisel_carry2_1 in the self-clocked chain of gisel_adder8, ripple and shortest CLK low time

.param vdd=3.0

* supply
vvdd vdd 0 {vdd}

* block CLK, which each trial sets, through the clock buffer that drives CLK of all four stages
vclk_in clk_in 0 pwl(0 0 1 0)
xclk clk_in 0 0 vdd vdd clk gisel_buf_4

* Operands 0x55 and 0xAA, so that every stage sees a1 b1 a0 b0 = 0 1 1 0 and its carry-in decides.
* Only bit 0 of B changes, to 0xAB in the second addition, while CLK is low; each trial sets it, and its
* complement follows as its mirror. The operands and complements are ideal levels here, and
* carry2_chain_driven takes them from cells.
va1 a1 0 0
va1_n a1_n 0 {vdd}
vb1 b1 0 {vdd}
vb1_n b1_n 0 0
va0 a0 0 {vdd}
va0_n a0_n 0 0
vb0 b0 0 0
vb0_n b0_n 0 {vdd}
vb0_first b0_first 0 pwl(0 0 1 0)
eb0_first_n b0_first_n vdd b0_first 0 -1

* stage 0: carry-in from a tielo and a tiehi, and EN from a tiehi of its own, as in the block
xci_lo ci0 0 0 vdd vdd gisel_tielo_1
xci_n_hi ci0_n 0 0 vdd vdd gisel_tiehi_1
xen_hi en0 0 0 vdd vdd gisel_tiehi_1
xs0 a1 b1 a0 b0_first ci0 a1_n b1_n a0_n b0_first_n ci0_n clk en0 0 0 vdd vdd co0 co0_n gisel_carry2_1

* stages 1 to 3, each with its carry pair and its EN from the stage below
xs1 a1 b1 a0 b0 co0 a1_n b1_n a0_n b0_n co0_n clk en1 0 0 vdd vdd co1 co1_n gisel_carry2_1
xs2 a1 b1 a0 b0 co1 a1_n b1_n a0_n b0_n co1_n clk en2 0 0 vdd vdd co2 co2_n gisel_carry2_1
xs3 a1 b1 a0 b0 co2 a1_n b1_n a0_n b0_n co2_n clk en3 0 0 vdd vdd co3 co3_n gisel_carry2_1
xfwd1 co0 co0_n 0 0 vdd vdd en1 gisel_nand2_1
xfwd2 co1 co1_n 0 0 vdd vdd en2 gisel_nand2_1
xfwd3 co2 co2_n 0 0 vdd vdd en3 gisel_nand2_1

* The rest of each carry line's block loads below the last stage: a full adder's carry input, on both
* lines so that both carry the heavier load, whose COUT drives the next full adder's 11 fF, and 5 fF of
* wire.
xfa0 vdd 0 co0 0 0 vdd vdd fa0_cout fa0_sum gisel_fa_1
xfa0_n vdd 0 co0_n 0 0 vdd vdd fa0_n_cout fa0_n_sum gisel_fa_1
xfa1 vdd 0 co1 0 0 vdd vdd fa1_cout fa1_sum gisel_fa_1
xfa1_n vdd 0 co1_n 0 0 vdd vdd fa1_n_cout fa1_n_sum gisel_fa_1
xfa2 vdd 0 co2 0 0 vdd vdd fa2_cout fa2_sum gisel_fa_1
xfa2_n vdd 0 co2_n 0 0 vdd vdd fa2_n_cout fa2_n_sum gisel_fa_1
cfa0_cout fa0_cout 0 11f
cfa0_n_cout fa0_n_cout 0 11f
cfa1_cout fa1_cout 0 11f
cfa1_n_cout fa1_n_cout 0 11f
cfa2_cout fa2_cout 0 11f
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
