* bench_fakes: behavioural stand-ins for the cells of the carry-stage benches, in tests of those benches
* The stand-in stage weighs its inputs as the carry stage does, each pin counting as high above
* vdd - fake_offset. It decides once CLK is high and its carry pair has split, or, with the pair still
* both high, fake_late ns after CLK, when it takes the side that fake_tie gives (1 for CO_N, 0 for CO,
* 0.5 for neither). It takes that side too if its pair split less than fake_setup ns before CLK rose,
* and on a difference of fewer than 0.25 units. The output that falls crosses half the supply
* fake_delay ns (CO) or fake_delay_n ns (CO_N) after CLK did, or as soon as the stage decides, if that
* is later. fake_bias adds units to the true side, and so does fake_kick for each volt by which the
* latch node qn stands above q. fake_stuck = 1 keeps both outputs high. The NAND's output lags its
* inputs by an RC of fake_nand_tau, and the tie cells hold their outputs through 2 kohm.

.param fake_delay=0.3 fake_delay_n=0.3 fake_bias=0 fake_offset=1.5 fake_late=0.2 fake_setup=-1 fake_tie=0.5
.param fake_stuck=0
.param fake_nand_tau=144p fake_ci_cap=10f fake_kick=0 fake_latch_r=1k

.subckt gisel_carry2_1 A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK VGND VNB VPB VPWR CO CO_N
* time since CLK rose, 1 V per ns, drained while CLK is low
bsince 0 since i = {v(CLK) > vdd / 2 ? 1m : -1m * v(since)}
csince since 0 1p
rsince since 0 1e12

* time since CLK rose with the carry pair still both high
bwait 0 wait i = {v(CLK) > vdd / 2 ? 1m * v(both) : -1m * v(wait)}
cwait wait 0 1p
rwait wait 0 1e12
* time for which the pair has been split while CLK is low, held while CLK is high
bago 0 ago i = {v(CLK) < vdd / 2 ? 1m * (1 - v(both)) - 1m * v(both) * v(ago) : 0}
cago ago 0 1p
rago ago 0 1e12
* The pair counts as split only once its falling pin is 3 % of the supply below the level at which it
* counts as low, so that the stage never decides on a near tie while the pin falls.
bboth both 0 v = {min(1, max(0, (min(v(CI), v(CI_N)) - 0.47 * vdd) / (0.02 * vdd) + 0.5))}

* units of each side and their difference
btrue true 0 v = {2 * min(1, max(0, (v(A1) - vdd + fake_offset) / 1m + 0.5))
+ + 2 * min(1, max(0, (v(B1) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(A0) - vdd + fake_offset) / 1m + 0.5))
+ + min(1, max(0, (v(B0) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(CI) - vdd + fake_offset) / 1m + 0.5))}
bcomp comp 0 v = {2 * min(1, max(0, (v(A1_N) - vdd + fake_offset) / 1m + 0.5))
+ + 2 * min(1, max(0, (v(B1_N) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(A0_N) - vdd + fake_offset) / 1m + 0.5))
+ + min(1, max(0, (v(B0_N) - vdd + fake_offset) / 1m + 0.5)) + min(1, max(0, (v(CI_N) - vdd + fake_offset) / 1m + 0.5))}

* side taken: 1 for carry 1 (CO_N falls); a late or near tie takes fake_tie
blate late 0 v = {max(min(1, max(0, (v(wait) - fake_late) / 0.001 + 0.5)),
+ v(CLK) > vdd / 2 ? min(1, max(0, (fake_setup - v(ago)) / 0.001 + 0.5)) : 0)}
bnear near 0 v = {min(1, max(0, 1 - 4 * abs(v(true) - v(comp) + fake_bias + fake_kick * (v(qn) - v(q)))))}
bpick pick 0 v = {min(1, max(0, (v(true) - v(comp) + fake_bias + fake_kick * (v(qn) - v(q))) * 5 + 0.5))}
bside side 0 v = {max(v(late), v(near)) * fake_tie + (1 - max(v(late), v(near))) * v(pick)}
bready ready 0 v = {(1 - fake_stuck) * max(v(late), 1 - v(both))}

* latch nodes, which a bench may couple a wire onto
rq q VGND {fake_latch_r}
cq q VGND 1f
rqn qn VGND {fake_latch_r}
cqn qn VGND 1f

* outputs
bco CO VGND v = {vdd * (1 - v(ready) * (1 - v(side)) * min(1, max(0, (v(since) - fake_delay) / 0.02 + 0.5)))}
bco_n CO_N VGND v = {vdd * (1 - v(ready) * v(side) * min(1, max(0, (v(since) - fake_delay_n) / 0.02 + 0.5)))}
.ends gisel_carry2_1

.subckt gisel_nand2_1 A B VGND VNB VPB VPWR Y
bnand now 0 v = {vdd * (1 - min(1, max(0, (v(A) - vdd / 2) / (0.02 * vdd) + 0.5))
+ * min(1, max(0, (v(B) - vdd / 2) / (0.02 * vdd) + 0.5)))}
rnand now lag 1k
cnand lag 0 {fake_nand_tau / 1k}
by Y VGND v = {v(lag)}
.ends gisel_nand2_1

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
