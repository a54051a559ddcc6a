Carry-stage benches
===================

The sign-off run judges gisel_carry2_1 against five rows of the specification and four rows of
the project's own with five benches, plain ngspice decks in benches/. Sign-off runs each deck on
the extracted netlists of every cell that it instantiates, at every corner, and reads the
figures that the deck prints as ``name = number``. The mismatch row runs the offset bench once
more for each of 30 mismatch samples at tt_027C_3v00.

.. list-table:: Benches
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - What it runs
     - Figures
   * - carry2_lsb
     - the arc from EN on every legal vector (32) and the arc from CLK on the 16 with CI low,
       with the block's loads on both outputs, then with 20 fF more on CO, with 20 fF more on
       CO_N, and with a routed wire over the latch that switches with the starting edge, rising
       and then falling
     - ``errors``, ``delay_ns``, ``delay_clk_ns``, ``delay_en_ns``, ``delay_unequal_ns``,
       ``delay_wire_ns``
   * - carry2_setup
     - two stages in a chain with the forwarding NAND on the second stage's EN, and the latest
       split of the second stage's carry pair that still decides right, on the four one-LSB
       patterns of bits 1 and 0 in both senses
     - ``margin_ps``, ``forward_ps``, ``latest_ps``
   * - carry2_offset
     - the largest DC source in series with the deciding gate of the carry pair at which the
       stage still decides right, in both one-LSB senses, and once more with EN, CI and CI_N
       driven by the tie cells of stage 0 of gisel_adder8
     - ``margin_mv``, ``margin_ideal_mv``, ``correct``, ``margin_carry0_mv``,
       ``margin_carry1_mv``, ``margin_tie_mv``
   * - carry2_chain
     - four stages in the self-clocked chain of gisel_adder8 on three additions, 0x55 + 0xAA,
       0x55 + 0xAB and 0x55 + 0xAA, and the shortest CLK low time after which the next two are
       right, at each corner and once more at 3.3 V and 85 C with each corner's devices
     - ``wrong``, ``ripple_ns``, ``done_ns``, ``low_ns``, ``en_v``, ``early``
   * - carry2_chain_driven
     - the chain of carry2_chain with each stage's operand pins driven by cells of the library, a
       gisel_buf_4 on each true pin and a gisel_inv_1 on each complement, and the full adders of
       the sum on the true operand nets, at each corner and once more at 3.3 V and 85 C with each
       corner's devices
     - ``wrong``, ``ripple_ns``, ``done_ns``, ``low_ns``, ``en_v``, ``early``

Test circuit
------------

CLK comes from the block CLK, a straight 0.2 ns ramp, through a gisel_buf_4, as in
gisel_adder8, where that buffer drives CLK of all four stages. The data pins are ideal levels,
each complement pair in opposite states, set while CLK is low, except in carry2_chain_driven,
which drives them from cells. For the arc from CLK, EN is held high by a gisel_tiehi_1 of its
own, as stage 0 of the block has it. For the arc from EN, CLK has risen first, and EN comes from
a gisel_nand2_1 whose input falls in a straight 0.2 ns ramp, as a carry output of the stage below
falls.

Each carry output drives what CO drives in gisel_adder8: the CI pin of the next stage, one input
of the forwarding gisel_nand2_1, which drives the next stage's EN, the carry input of a gisel_fa_1
and 5 fF of wire. In the block the full adder hangs on CO alone. The benches give each output a
full adder, so that both outputs carry the heavier load and the equal-load run is the block's
worst case for the delay. In carry2_lsb and carry2_offset the block's other stages are lumped as
the pin capacitances of the typical Liberty file (1.16 fF on each carry line for the next
stage's CI pin, 28.9 fF on the NAND for its EN, and 116 fF on the clock buffer for the other
three stages' CLK), because with five whole stages a transient of carry2_lsb took 5 to 10 s.

A decision is right when the output that must fall lies within 10 % of the supply of ground at
the end of the run, and the other output has never fallen below 90 % of the supply. This is the
trial of the characteriser's setup and hold searches, so a dip of the losing output counts as a
wrong decision.

carry2_lsb
~~~~~~~~~~

The bench runs each vector once from the precharged state, for 3.3 ns after the starting edge.
Only stage 0 of the block evaluates on CLK, and its carry-in is tied low, so the arc from CLK
runs the 16 vectors with CI low and the arc from EN all 32. ``errors`` counts the wrong
decisions over both arcs and the five load sets (240 runs). ``delay_clk_ns`` is the time from
CLK at 50 % to the falling output at 50 % and ``delay_en_ns`` that from EN, each in the slowest
vector with equal loads, and ``delay_ns``, the row carry2_delay, is the larger of the two.
``delay_unequal_ns`` and ``delay_wire_ns`` are the slowest with the unequal loads and with the
switching wire, and no row judges them.

The LEF of the stage blocks met1 over and beside the latch wires and met2 between the two rows'
latch tracks, so a router can come closest to a latch node with met1 or met2 on the first free
track beside the blocked area, or with met3 over it. ``python -m gisel.coupling`` draws each
such wire that the LEF leaves free on the stage's own layout and extracts it with Magic and the
kit's rules. The wire that couples most unequally onto the two latch nodes is met2 at x = 22.8 um
from y = 0 to 8.14 um, with 0.0547 fF to Q and 0.1358 fF to QN. The last two load sets put
these capacitances between the two latch nodes and a wire that follows the starting edge, rising
with it and then falling against it, so that the wire's edge lands on the latch while the stage
decides.
tests/test_coupling.py repeats the extraction and requires the deck to hold the worst wire's
figures.

carry2_setup
~~~~~~~~~~~~

The first stage decides a one-LSB vector on CLK, with EN from its own tie cell, and the
forwarding NAND on its carry pair drives EN of the second stage, which has the same bits 1 and 0
and takes the carry pair as its CI and CI_N. The first stage's pair carries its block loads, with
a copy of the second stage as the next stage's CI pins and EN. The second stage's EN is an ideal
copy of the NAND's output, so that the NAND drives one stage's EN, as in the block.

The second stage takes its carry pair from two sources. Both are high when CLK rises, as a
precharged pair is, and the line that falls in the first stage falls with the first stage's own
10 % to 90 % time, delayed by the trial's added split time. This is the sequence of a later
stage in the block (both lines high at the CLK rise, then one falls, then EN rises), which
sign-off's logic and arcs checks do not run. The first run of each search measures the first
stage's split and the NAND's rise. The search then tries no added time, which must decide right,
and 1 ns, which must not, and halves the bracket until it is 5 ps wide. A later pattern of the
same sense starts from the last bracket and falls back to its ends when that fails. The latest
added time that decides right is the margin, because the added time is exactly the split's
lateness against the split that the forwarding NAND gives. ``forward_ps`` is the NAND's lead of
the EN rise over the split in the search of the smallest margin, and ``latest_ps`` is how late
after EN that search's split may come.

A search whose first trial fails, whose run loses a measure, or which reaches 16 trials ends the
bench without a margin. A search whose 1 ns trial still decides right stays open at 1 ns, and
at least one search must close.

carry2_offset
~~~~~~~~~~~~~

The stage decides bits a1 b1 a0 b0 = 0 1 1 0, the pattern of stage 0 on 0x55 + 0xAA, so the carry
pair decides. A carry-in of 0 is decided by the CI_N unit and a carry-in of 1 by the CI unit. The
deciding pin is fed through a DC source in series, which lowers it by the trial's offset. The pin
reaches only the gate of its one input unit, so the source sits in series with that gate.

Each search tries no offset, which must decide right, and then the gate fully off, at the whole
supply, which leaves the two sides tied. It then halves the bracket until it is 10 mV wide.
``margin_ideal_mv`` is the smaller margin of the two senses with ideal levels on EN, CI and CI_N,
and ``correct`` is 1 when both senses decide right with no offset. A sense whose tied trial still
decides right stays open at the supply, and its margin is printed as the supply in mV. A third
search repeats the carry-in of 0 with EN driven by a gisel_tiehi_1 of its own, CI by a
gisel_tielo_1 and CI_N by a gisel_tiehi_1 through the series source, as stage 0 of the block
takes them, and prints ``margin_tie_mv``. ``margin_mv``, which the row carry2_offset_margin
judges, is the smaller of the ideal and the tie margins. As CLK rises, the channel charge of the
upper tail pulls the EN tie down, and the tie run is the lower at every corner.

carry2_chain
~~~~~~~~~~~~

Four stages form the self-clocked chain of gisel_adder8 on the block CLK through a gisel_buf_4.
Stage 0 takes its carry-in from a gisel_tielo_1 and a gisel_tiehi_1 and its EN from a
gisel_tiehi_1 of its own, and each later stage takes its carry pair and, through a forwarding
gisel_nand2_1, its EN from the stage below. DONE is a gisel_nand2_1 on the last stage's pair. The
operands are 0x55 and 0xAA, so every stage sees a1 b1 a0 b0 = 0 1 1 0 and its carry-in decides.
Only bit 0 of B changes, to 0xAB in the second addition, while CLK is low, so every carry reverses
twice. The carry lines carry a full adder's carry input and 5 fF of wire, and the last stage's pair
DONE, an inverter of the carry-out buffer and 10 fF on each block output.

A trial runs the three additions with the trial's CLK low time before each. It passes when every
stage decides right in every addition and DONE is below 10 % of the supply at the second and
third CLK rises. ``ripple_ns`` is the time from the block CLK at 50 % to the last carry at 50 %,
and ``done_ns`` that to DONE at 50 %, each in the slowest addition of the longest trial. ``low_ns``
is the shortest passing low time, found by bisection to 50 ps, and ``en_v`` is the highest EN of
stages 1 to 3 at a CLK rise in that trial. ``early`` counts the stages of 1 to 3 that fired before
their EN rose in any passing trial, and ``wrong`` counts the wrong decisions of the longest trial
(12 at most). The project's row carry2_chain_early requires ``early`` to be 0 at every corner,
and carry2_chain_hot requires ``wrong`` to be 0 at 3.3 V and 85 C with the devices of each
corner, the top of the supply and temperature range. No row of the specification reads this
bench. The block's own rows adder8_delay and adder8_precharge judge the block.

carry2_chain_driven
~~~~~~~~~~~~~~~~~~~

The chain of carry2_chain, on the same three additions and with the same trials, takes its
operand pins from cells, as gisel_adder8 does. Each stage has its own drivers, a gisel_buf_4 on
each true pin and a gisel_inv_1 on each complement, both fed from the ideal level of the true
bit. The true nets also carry the A and B inputs of the stage's two full adders of the sum (bit
2k on a0, b0 and the carry into the stage, bit 2k+1 on a1, b1 and the carry out of bit 2k), and
each sum carries 10 fF. The two nets of a pair therefore differ in drive and load, so the
kickback of the stage as it decides lands unequally on them. The project's row
carry2_chain_driven requires ``wrong`` to be 0 at every corner, and carry2_chain_driven_hot
requires the same at 3.3 V and 85 C with the devices of each corner.

Figures
-------

.. list-table:: Carry-stage figures
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_000C_3v30
     - tt_027C_3v00
     - ss_085C_2v70
   * - carry2_errors (wrong decisions)
     - 0
     - 0
     - 0
   * - carry2_delay (ns)
     - 0.247
     - 0.363
     - 0.588
   * - carry2_setup_margin (ps)
     - 284
     - 398
     - 589
   * - carry2_offset_margin (mV)
     - 915
     - 914
     - 838

The figures are those of the sign-off run on the second form of the stage, as it writes them in
build/signoff/gisel/spec/values.csv and in each bench's log, and ``make crosscheck`` requires
every figure of the tables below to agree with the sign-off run that precedes it. Every row holds
its limit at every corner. carry2_delay meets the specification's 0.6 ns at ss_085C_2v70 but not
the plan's design target of 0.54 ns, which stands in signoff/pending. carry2_offset_margin is set
by the tie-cell run at every corner and is least at ss_085C_2v70.

.. list-table:: Further bench figures
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_000C_3v30
     - tt_027C_3v00
     - ss_085C_2v70
   * - CLK to the falling output, EN high (ns)
     - 0.247
     - 0.363
     - 0.588
   * - EN to the falling output, CLK high (ns)
     - 0.245
     - 0.357
     - 0.585
   * - slower arc with the switching wire (ns)
     - 0.248
     - 0.364
     - 0.590
   * - NAND forwarding lead of EN over the split (ps)
     - 234
     - 292
     - 384
   * - latest split after EN (ps)
     - 50
     - 106
     - 205
   * - offset margin, carry-in 0 (mV)
     - 993
     - 1008
     - 944
   * - offset margin, carry-in 1 (mV)
     - 1154
     - 1225
     - 1197
   * - offset margin, carry-in 0 from the tie cells (mV)
     - 915
     - 914
     - 838
   * - four-stage chain, CLK to the last carry (ns)
     - 2.175
     - 2.915
     - 4.274
   * - four-stage chain, CLK to DONE (ns)
     - 2.295
     - 3.071
     - 4.489
   * - four-stage chain, shortest CLK low time (ns)
     - 1.88
     - 2.39
     - 3.29
   * - four-stage chain, highest EN at the CLK rise (V)
     - 1.054
     - 1.090
     - 1.170
   * - four-stage chain, stages that fire before EN
     - 0
     - 0
     - 0
   * - four-stage chain, wrong decisions
     - 0
     - 0
     - 0
   * - four-stage chain at 3.3 V and 85 C, wrong decisions
     - 0
     - 0
     - 0
   * - four-stage chain at 3.3 V and 85 C, CLK to the last carry (ns)
     - 2.501
     - 2.816
     - 3.182
   * - chain driven by cells, wrong decisions
     - 0
     - 0
     - 0
   * - chain driven by cells, CLK to the last carry (ns)
     - 2.234
     - 3.003
     - 4.411
   * - chain driven by cells at 3.3 V and 85 C, wrong decisions
     - 0
     - 0
     - 0
   * - chain driven by cells, shortest CLK low time (ns)
     - 1.88
     - 2.39
     - 3.29

At the shortest low time, DONE has fallen below 10 % of the supply before each CLK rise, but EN
of one of stages 1 to 3 still stands at up to 43 % of the supply (1.17 V at ss_085C_2v70), so
DONE below 10 % does not mean that every EN has fallen. No stage fired before its EN rose in any
passing trial (``early`` is 0 at every corner, the project's row carry2_chain_early), and every
addition was right. The block's bench adder8_precharge prints every EN at the CLK rise as well.

The chain also decides right at 3.3 V and 85 C with the devices of each corner (row
carry2_chain_hot), with its operand pins driven by cells (row carry2_chain_driven), and with
both (row carry2_chain_driven_hot). In the longest trial of each of these runs and of the plain
chain's, the output that must stay high stayed above 96 % of the supply (the ``m_other``
measures in each run's log).

Mismatch
--------

The row carry2_offset_yield runs carry2_offset in 30 mismatch samples at tt_027C_3v00, with the
kit's tt_mm models and sign-off's fixed seeds. Every sample decided both senses right with no
offset, so the row holds. The margin itself has no row in the samples, but each sample prints it.

.. list-table:: Offset margin over the 30 mismatch samples (mV)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Least
     - Mean
     - Standard deviation
     - Samples with one sense open
   * - 621
     - 832
     - 129
     - 14

Each sample's margin is the smaller of its ideal-source and tie-cell runs, as the nominal
``margin_mv`` is. The least of the 30 samples lies 121 mV above the 500 mV to which the nominal
stage is held, but the mean less three standard deviations (445 mV) lies below it, so a stage
with an unlucky draw still decides right with no offset, but can have less offset margin than
the nominal stage. In 14 samples the draw favours one side so strongly that its tied trial
still decides right in one sense. That sense stays open and is printed as the supply, and the
other sense and the tie-cell run set the sample's margin.

Second estimates
----------------

``make crosscheck`` compares five figures of the sign-off run at tt_027C_3v00 with an estimate
made apart from the bench.

.. list-table:: Second estimates at tt_027C_3v00
   :header-rows: 1
   :widths: 24 40 18 18

   * - Figure
     - Second estimate
     - Estimate
     - Bench
   * - carry2_delay
     - the typical Liberty tables: the clock buffer's rise into the stage's CLK pin and the
       NAND's rise into its EN pin, then each to the slower falling output at the sum of the
       Liberty pin capacitances and the wire, the larger of the two arcs
     - 370 ps
     - 363 ps
   * - carry2_offset_margin
     - the deciding unit's current over its transconductance, at the tail node where the tail
       carries the seven units of a one-LSB vector
     - 1286 mV
     - 1008 mV
   * - carry2_offset_margin on a lone stage
     - the same offset search on a lone stage with ideal loads, apart from the bench's deck
     - 1100 mV
     - 1008 mV
   * - carry2_setup_margin
     - the latest split on a lone second stage, driven by ramps that copy the first stage's
       split and the NAND's rise, plus the NAND's lead from a run of the first stage
     - 422 ps
     - 398 ps
   * - four-stage chain, shortest CLK low time
     - one stage's precharge (CLK fall to both outputs above 90 %) plus the DONE NAND's fall,
       from separate runs
     - 2.47 ns
     - 2.39 ns

The offset margins are those from ideal levels, since the estimates drive the carry pair ideally.
The linear estimate of the offset margin no longer holds for the second form: the bench's margin
is set by the dip of the losing output, which the trial requires to stay above 90 % of the
supply, before the decision itself turns. The test of that estimate is therefore a listed miss
(tests/misses.toml), and the lone-stage search stands beside it. The tests require the delay to
lie within 15 % of its estimate, the setup within 30 ps or 10 %, the lone-stage offset within
0.75 to 1.33 times and the low time within 0.8 to 1.25 times theirs.

Delay against the design target
-------------------------------

carry2_delay meets the specification's 0.6 ns at every corner, but at ss_085C_2v70 it misses by
48 ps the plan's design target of 0.54 ns, which was to leave 10 % of the limit for the stage's
own wiring. The figure above is on the extracted stage, so that wiring is already in it. The
stage was sized in steps, each measured with a probe deck of the stage under test with the
block's loads at ss_085C_2v70 (24 fF on each output, CLK through a gisel_buf_4 loaded with three
more stages), except the last, which is carry2_lsb of the sign-off run:

.. list-table:: Sizing of the second form at ss_085C_2v70
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - Netlist
     - From CLK (ps)
     - From EN (ps)
   * - the review's footed probe: six tail pairs a side, three cross-coupled and three output
       fingers, two first-inverter pfets of 1.5 um
     - schematic
     - 577
     - 540
   * - eight tail pairs, four cross-coupled and four output fingers, three first-inverter pfets
       of 1.5 um
     - schematic
     - 516
     - 491
   * - the same, drawn
     - extracted
     - 553
     - 550
   * - latch wires shortened and crossing the precharge clock alike
     - extracted
     - 544
     - 539
   * - first-inverter pfets narrowed to 1.0 um, so that the losing output stays within 10 % of
       the supply
     - extracted
     - 557
     - 553
   * - first-inverter nfets widened from 0.42 um to 0.75 um and pfets narrowed to 0.84 um, and
       cross-coupled pfets and latch precharge widened to 1.0 um, so that the losing output of a
       stage in the chain stays high
     - extracted
     - 588
     - 585

The schematic rows carry estimated wiring capacitance and junction areas. Narrowing the first
inverter's pfets cost about 13 ps, but with 1.5 um the characteriser's setup search of CI
against EN found no bracket at ff_000C_3v30, because the losing output dipped below 90 % of the
supply whatever the setup. The last step keeps the dip of the losing latch node off the losing
output, which the rows carry2_chain_hot, carry2_chain_driven and carry2_chain_driven_hot require.
carry2_lsb lumps the other stages' CLK and CI pins as capacitance, so its figures lie a little
above those of the probe deck. The target stands in signoff/pending.

Run time
--------

In the run of ``signoff run signoff/gisel.toml`` on 8 cores that made the figures above, the
spec check took 301 s of wall time while other jobs shared the machine. With the other
stages lumped, a transient of carry2_lsb takes about 0.7 s at ss_085C_2v70, and the bench runs
240 of them at each corner. carry2_chain and carry2_chain_driven, with four whole stages, are
the longest benches. The fault
entry on carry2_errors runs carry2_lsb once more on the faulty stage at each corner.
