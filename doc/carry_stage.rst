Carry-stage benches
===================

The sign-off run judges gisel_carry2_1 against five rows of the specification with three benches
of its own, plain ngspice decks in benches/. Sign-off runs each deck on the extracted netlists of
every cell that it instantiates, at every corner, and reads the figures that the deck prints as
``name = number``. The mismatch row runs the offset bench once more for each of 30 mismatch
samples at tt_027C_3v00.

.. list-table:: Benches
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - What it runs
     - Figures
   * - carry2_lsb
     - every legal vector (32), with the block's loads on both outputs, then with 20 fF more on
       CO, with 20 fF more on CO_N, and with a routed wire over the latch that switches with CLK,
       rising and then falling
     - ``errors``, ``delay_ns``, ``delay_unequal_ns``, ``delay_wire_ns``
   * - carry2_setup
     - two stages in a chain with the forwarding NAND, and the latest split of the second
       stage's carry pair that still decides right, on the four one-LSB patterns of bits 1 and 0
       in both senses
     - ``margin_ps``, ``forward_ps``, ``latest_ps``
   * - carry2_offset
     - the largest DC source in series with the deciding gate of the carry pair at which the
       stage still decides right, in both one-LSB senses, and once more with the carry pair
       driven by the tie cells of stage 0 of gisel_adder8
     - ``margin_mv``, ``correct``, ``margin_carry0_mv``, ``margin_carry1_mv``,
       ``margin_tie_mv``

Test circuit
------------

Each bench drives CLK of the stage under test from a gisel_nand2_1 whose input falls in a
straight 0.2 ns ramp, as a later stage of gisel_adder8 takes CLK from the forwarding NAND of the
stage below. The data pins are ideal levels, each complement pair in opposite states, set while
CLK is low.

Each carry output drives what CO drives in gisel_adder8: the CI pin of a next gisel_carry2_1,
which is clocked by its own forwarding gisel_nand2_1 on the carry pair, one input of that NAND,
the carry input of a gisel_fa_1 and 5 fF of wire. In the block the full adder hangs on CO alone.
The benches give each output a full adder, so that both outputs carry the heavier load and the
equal-load run is the block's worst case for the delay.

A decision is right when the output that must fall lies within 10 % of the supply of ground at
the end of the run, and the other output has never fallen below 90 % of the supply. This is the
trial of the characteriser's setup and hold searches, so a dip of the losing output counts as a
wrong decision.

carry2_lsb
~~~~~~~~~~

The bench runs each legal vector once from the precharged state, for 3.3 ns after CLK rises.
``errors`` counts the wrong decisions over the five load sets (160 runs). ``delay_ns`` is the
time from CLK at 50 % to the falling output at 50 %, in the slowest vector with equal loads, which
is the row carry2_delay. ``delay_unequal_ns`` and ``delay_wire_ns`` are the same with the unequal
loads and with the switching wire, and no row judges them.

The LEF of the stage blocks met1 over and beside the latch wires and met2 over the whole latch,
so a router can come closest to a latch node with met1 on the first free track above it or with
met3 on the tracks over it. ``python -m gisel.coupling`` draws each such wire that the LEF leaves
free, over the whole latch and over each half of the cell, on the stage's own layout, and
extracts it with Magic and the kit's rules. The wire that couples most unequally onto the two
latch nodes is met3 at y = 1.85 um over the whole latch, with 0.0777 fF to Q and 0.137 fF to
QN, because QN crosses over Q in met2 just below it. The last two load sets put these
capacitances between the two latch nodes and a wire that follows CLK, rising with it and then
falling against it, so that the wire's edge lands on the latch while the stage decides.
tests/test_coupling.py repeats the extraction and requires the deck to hold the worst wire's
figures. With the wire the stage decides every vector right at every corner, and its slowest
decision is 6 to 10 ps later than without it.

carry2_setup
~~~~~~~~~~~~

The first stage decides a one-LSB vector, and the forwarding NAND on its carry pair clocks the
second stage, which has the same bits 1 and 0 and takes the carry pair as its CI and CI_N. The
first stage's pair carries its block loads, with a copy of the second stage as the next stage's
CI pins. The second stage's CLK is an ideal copy of the NAND's output, so that the NAND drives one
stage's CLK, as in the block.

The second stage takes its carry pair from two sources. Both stay high, and the line that falls
in the first stage falls with the first stage's own 10 % to 90 % time, delayed by the trial's
added split time. The first run of each search measures the first stage's split and the NAND's
rise. The search then tries no added time, which must decide right, and 1 ns, which must not,
and halves the bracket until it is 5 ps wide. The latest added time that decides right is the
margin, because the added time is exactly the split's lateness against the split that the
forwarding NAND gives. ``forward_ps`` is the NAND's lead of the CLK rise over the split in the
search of the smallest margin, and ``latest_ps`` is that search's latest split after CLK.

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
``margin_mv`` is the smaller margin of the two senses, and ``correct`` is 1 when both senses
decide right with no offset. A sense whose tied trial still decides right stays open at the
supply, and its margin is printed as the supply in mV. A third search repeats the carry-in of 0
with CI driven by a gisel_tielo_1 and CI_N by a gisel_tiehi_1 through the series source, as
stage 0 of the block takes its carry-in, and prints ``margin_tie_mv``.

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
     - 0.352
     - 0.471
     - 0.699
   * - carry2_setup_margin (ps)
     - 312
     - 421
     - 613
   * - carry2_offset_margin (mV)
     - 1147
     - 1131
     - 1007

The figures are those of the sign-off run on the first form of the stage, with the five-site
gisel_nand2_1 of one series stack clocking it and loading its carry pair, as it writes them in
build/signoff/gisel/spec/values.csv and in each bench's log, and ``make crosscheck`` requires
every figure of the tables below to agree with the sign-off run that precedes it. Every row holds
its limit at every corner except carry2_delay, which misses 0.6 ns at ss_085C_2v70 and stands in
signoff/pending.

.. list-table:: Further bench figures
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ff_000C_3v30
     - tt_027C_3v00
     - ss_085C_2v70
   * - CLK to the falling output with the switching wire (ns)
     - 0.358
     - 0.479
     - 0.709
   * - NAND forwarding lead of CLK over the split (ps)
     - 167
     - 213
     - 292
   * - latest split after CLK (ps)
     - 145
     - 208
     - 321
   * - offset margin, carry-in 0 (mV)
     - 1167
     - 1131
     - 1007
   * - offset margin, carry-in 1 (mV)
     - 1147
     - 1154
     - 1065
   * - offset margin, carry-in 0 from the tie cells (mV)
     - 1070
     - 1049
     - 933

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
   * - 598
     - 832
     - 151
     - 24

Mismatch takes away most of the 0.6 V by which the nominal stage clears the row
carry2_offset_margin at tt_027C_3v00. The least of the 30 samples keeps 98 mV above the limit
of 500 mV, and the mean less three standard deviations (380 mV) lies below it, so a stage with an
unlucky draw still decides right with no offset, but with less offset margin than the nominal
stage is held to. In 24 of the samples the mismatch favours one side so strongly that the tied
trial decides right in that sense, and the other sense sets the margin.

Second estimates
----------------

``make crosscheck`` compares three figures of the sign-off run at tt_027C_3v00 with an estimate
made apart from the bench.

.. list-table:: Second estimates at tt_027C_3v00
   :header-rows: 1
   :widths: 24 40 18 18

   * - Figure
     - Second estimate
     - Estimate
     - Bench
   * - carry2_delay
     - the typical Liberty tables: the NAND's rise into the stage's CLK pin, then CLK to the
       slower falling output at the sum of the Liberty pin capacitances and the wire
     - 473 ps
     - 471 ps
   * - carry2_offset_margin
     - the deciding unit's current over its transconductance, at the tail node where four tail
       fingers carry the seven units of a one-LSB vector
     - 900 mV
     - 1131 mV
   * - carry2_setup_margin
     - the latest split on a lone second stage, driven by ramps that copy the first stage's
       split and the NAND's rise, plus the NAND's lead from a run of the first stage
     - 422 ps
     - 421 ps

The linear estimate of the offset margin takes the deciding unit's current to fall along its
tangent, but the current falls more slowly than that, so the stage bears about a quarter more
than I / gm. The test requires the bench to lie between 0.9 and 1.6 times the estimate, and the
delay and setup figures to lie within 15 % and within 30 ps or 10 % of theirs.

Delay against the limit
-----------------------

carry2_delay misses its limit of 0.6 ns at ss_085C_2v70 by 99 ps. At the review of the plan, the
first form of the stage took 686 ps at ss with 24 fF on each output, 284 ps of it to the latch
node and 401 ps in the two buffer inverters. A resize that doubled the tail, widened the latch
nfets and the output nfet by half and doubled the first inverter's pfet took 523 ps, but needed
about 20 sites more than the 54 that fit between taps, and no resize that fitted came under
620 ps. The stage is therefore redrawn in its second form, double height with a footed tail,
which the plan's section on the carry stage describes. The row stays in signoff/pending until
then.

Run time
--------

In the sign-off run on 8 cores that made the figures above (``signoff run signoff/gisel.toml``),
the spec check, which runs the three benches at the three corners and the 30 mismatch samples,
took 311 s of wall time. A transient of the stage with its loads takes about
1 s. carry2_lsb runs 160 of them at each corner, carry2_setup 88 and carry2_offset 33, and
loading the kit's models adds several seconds to each run. The fault entry on carry2_errors runs
carry2_lsb once more on the faulty stage at each corner.
