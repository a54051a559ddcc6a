* carry2_fakes: behavioural stand-ins for the cells of the carry-stage benches with EN, in tests of those benches
* The stand-in stage weighs its inputs as the carry stage does, each pin counting as high above
* vdd - fake_offset (CI above vdd - fake_offset + fake_ci_shift). It starts once CLK and EN are both
* high (CLK alone with fake_ignore_en = 1), and decides once it has started and its carry pair has
* split, or, with the pair still both high, fake_late ns after it started (fake_late_a1 ns more with A1
* high), when it takes the side that fake_tie gives (1 for CO_N, 0 for CO, 0.5 for neither). It takes that side too if its pair split less
* than fake_setup ns before it started, and on a difference of fewer than 0.25 units. The output that
* falls crosses half the supply fake_delay ns (CO) or fake_delay_n ns (CO_N) after the start, fake_en_lag
* ns more when EN rose more than 50 ps after CLK, or as soon as the stage decides, if that is later. It
* holds that output low until fake_precharge ns after CLK fell, and while it is low the other output
* stands fake_dip times the supply below the supply. fake_bias adds units to the true side,
* and so does fake_kick for each volt by which the latch node qn stands above q. fake_stuck = 1 keeps
* both outputs high, and fake_pin_r loads CI and CI_N. The NAND's output lags its inputs by an RC of
* fake_nand_tau and falls no lower than fake_nand_floor times the supply, the buffer and the inverters
* follow their input at once, and the tie cells hold their outputs through 2 kohm.

.param fake_delay=0.3 fake_delay_n=0.3 fake_en_lag=0 fake_bias=0 fake_offset=1.5 fake_ci_shift=0
.param fake_late=0.2 fake_late_a1=0 fake_setup=-1 fake_tie=0.5 fake_stuck=0 fake_ignore_en=0 fake_precharge=1
.param fake_nand_tau=144p fake_nand_floor=0 fake_ci_cap=10f fake_kick=0 fake_latch_r=1k fake_pin_r=1e15
.param fake_dip=0

.subckt gisel_carry2_1 A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK EN VGND VNB VPB VPWR CO CO_N
* CLK high, and started: CLK and EN high
bclk clk_high 0 v = {min(1, max(0, (v(CLK) - vdd / 2) / (0.02 * vdd) + 0.5))}
bgo go 0 v = {v(clk_high) * max(fake_ignore_en, min(1, max(0, (v(EN) - vdd / 2) / (0.02 * vdd) + 0.5)))}

* times in V = ns: since CLK rose, since the start, and since CLK fell, each reset within 10 ps
bup 0 up i = {v(clk_high) > 0.5 ? 1m : -0.1 * v(up)}
cup up 0 1p
rup up 0 1e12
bsince 0 since i = {v(clk_high) > 0.5 ? 1m * v(go) : -0.1 * v(since)}
csince since 0 1p
rsince since 0 1e12
bdown 0 down i = {v(clk_high) < 0.5 ? 1m * min(1, max(0, 20 - v(down))) : -0.1 * v(down)}
cdown down 0 1p
rdown down 0 1e12

* time since the start with the carry pair still both high
bwait 0 wait i = {v(go) > 0.5 ? 1m * v(both) : -0.1 * v(wait)}
cwait wait 0 1p
rwait wait 0 1e12
* time for which the pair has been split before the start, held once started
bago 0 ago i = {v(go) < 0.5 ? 1m * (1 - v(both)) - 1m * v(both) * v(ago) : 0}
cago ago 0 1p
rago ago 0 1e12
* The pair counts as split only once its falling pin is 3 % of the supply below the level at which it
* counts as low, so that the stage never decides on a near tie while the pin falls.
bboth both 0 v = {min(1, max(0, (min(v(CI), v(CI_N)) - 0.47 * vdd) / (0.02 * vdd) + 0.5))}
rci CI VGND {fake_pin_r}
rci_n CI_N VGND {fake_pin_r}

* units of each side and their difference
btrue true 0 v = {2 * min(1, max(0, (v(A1) - vdd + fake_offset) / 1m + 0.5))
+ + 2 * min(1, max(0, (v(B1) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(A0) - vdd + fake_offset) / 1m + 0.5))
+ + min(1, max(0, (v(B0) - vdd + fake_offset) / 1m + 0.5))
+ + min(1, max(0, (v(CI) - vdd + fake_offset - fake_ci_shift) / 1m + 0.5))}
bcomp comp 0 v = {2 * min(1, max(0, (v(A1_N) - vdd + fake_offset) / 1m + 0.5))
+ + 2 * min(1, max(0, (v(B1_N) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(A0_N) - vdd + fake_offset) / 1m + 0.5))
+ + min(1, max(0, (v(B0_N) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(CI_N) - vdd + fake_offset) / 1m + 0.5))}

* side taken: 1 for carry 1 (CO_N falls); a late or near tie takes fake_tie
blate late 0 v = {max(min(1, max(0, (v(wait) - fake_late - fake_late_a1 * (v(A1) > vdd / 2 ? 1 : 0)) / 0.001 + 0.5)),
+ v(go) > 0.5 ? min(1, max(0, (fake_setup - v(ago)) / 0.001 + 0.5)) : 0)}
bnear near 0 v = {min(1, max(0, 1 - 4 * abs(v(true) - v(comp) + fake_bias + fake_kick * (v(qn) - v(q)))))}
bpick pick 0 v = {min(1, max(0, (v(true) - v(comp) + fake_bias + fake_kick * (v(qn) - v(q))) * 5 + 0.5))}
bside side 0 v = {max(v(late), v(near)) * fake_tie + (1 - max(v(late), v(near))) * v(pick)}
bready ready 0 v = {(1 - fake_stuck) * max(v(late), 1 - v(both))}

* latch nodes, which a bench may couple a wire onto
rq q VGND {fake_latch_r}
cq q VGND 1f
rqn qn VGND {fake_latch_r}
cqn qn VGND 1f

* delay from the start, longer when EN rose after CLK
blag lag 0 v = {fake_en_lag * min(1, max(0, (v(up) - v(since) - 0.05) / 0.002 + 0.5))}

* Each output's fallen state, set with a 1 ps time constant once the stage has decided that side and
* its delay has passed, held while CLK is low, and cleared fake_precharge ns after CLK fell.
bset set 0 v = {v(clk_high) * v(ready) * min(1, max(0, (v(since) - fake_delay - v(lag)) / 0.002 + 0.5))}
bset_n set_n 0 v = {v(clk_high) * v(ready) * min(1, max(0, (v(since) - fake_delay_n - v(lag)) / 0.002 + 0.5))}
bclear clear 0 v = {(1 - v(clk_high)) * min(1, max(0, (v(down) - fake_precharge) / 0.002 + 0.5))}
bfell 0 fell i = {1 * (v(set) * (1 - v(side)) * (1 - v(fell)) - v(clear) * v(fell))}
cfell fell 0 1p
rfell fell 0 1e12
bfell_n 0 fell_n i = {1 * (v(set_n) * v(side) * (1 - v(fell_n)) - v(clear) * v(fell_n))}
cfell_n fell_n 0 1p
rfell_n fell_n 0 1e12

* outputs
bco CO VGND v = {vdd * (1 - v(fell) - fake_dip * v(fell_n))}
bco_n CO_N VGND v = {vdd * (1 - v(fell_n) - fake_dip * v(fell))}
.ends gisel_carry2_1

.subckt gisel_nand2_1 A B VGND VNB VPB VPWR Y
bnand now 0 v = {vdd * (fake_nand_floor + (1 - fake_nand_floor) * (1 - min(1, max(0, (v(A) - vdd / 2) / (0.02 * vdd) + 0.5))
+ * min(1, max(0, (v(B) - vdd / 2) / (0.02 * vdd) + 0.5))))}
rnand now lag 1k
cnand lag 0 {fake_nand_tau / 1k}
by Y VGND v = {v(lag)}
.ends gisel_nand2_1

.subckt gisel_buf_4 A VGND VNB VPB VPWR X
bx X VGND v = {v(A)}
.ends gisel_buf_4

.subckt gisel_inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = {vdd - v(A)}
.ends gisel_inv_1

.subckt gisel_inv_2 A VGND VNB VPB VPWR Y
by Y VGND v = {vdd - v(A)}
.ends gisel_inv_2

.subckt gisel_fa_1 A B CI VGND VNB VPB VPWR COUT SUM
cci CI VGND {fake_ci_cap}
bcout COUT VGND v = {vdd}
bsum SUM VGND v = 0
.ends gisel_fa_1

.subckt gisel_tiehi_1 HI VGND VNB VPB VPWR
rhi VPWR HI 2k
.ends gisel_tiehi_1

.subckt gisel_tielo_1 LO VGND VNB VPB VPWR
rlo LO VGND 2k
.ends gisel_tielo_1
