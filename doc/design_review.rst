Design review
=============

The plan of gisel was reviewed for cases in which the design fails, in ordinary operation, at
its limits and mode changes, and against its budgets. Each finding below gives the failing case,
its severity, the fix (or the reason why there is none) and the test or run that covers it.

This release builds the cells of the row template (gisel_inv_1, gisel_inv_2, gisel_inv_4,
gisel_tap_1 and the fill cells) and their characterisation at the three corners, and adds the
carry stage gisel_carry2_1 with its sign-off benches. Most findings concern the carry stage and the 8-bit block. For each
row the table names what covers it now and the part that brings the rest of the cover. Every
item that is not built or not met is listed in signoff/pending.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The carry pair CO and CO_N drives unequal loads. In gisel_adder8, CO feeds the next stage's
       CI, a NAND input and a full adder's carry input, while CO_N feeds less. On the one-LSB
       vector 0x55 + 0xAA, the review's schematic probes of the unbuffered stage decided stage 0
       wrongly at all three corners, so the block would return 0x103 instead of 0x0FF.
     - high
     - Each latch node of gisel_carry2_1 drives its own non-inverting buffer inside the cell, and
       only the buffer outputs leave the cell. The latch nodes then carry equal loads whatever is
       routed outside.
     - Partly covered. gisel_carry2_1 gives each latch node its own two-inverter buffer, and
       test_latch_nodes_carry_equal_loads in tests/test_carry2.py checks that the latch nodes Q
       and QN are no ports and carry equal gate area and equal device width in the plan. The two
       halves of the layout are mirror images, and each latch wire runs half its length on each
       gap track. test_sides_carry_equal_wiring in tests/test_carry2_layout.py extracts the cell
       with ``signoff extract`` and requires the wiring of Q and QN, XN and XP, and QB and QNB to
       agree within 5 %. The bench carry2_lsb runs every legal vector on the extracted stage at
       every corner, with the block's loads on both outputs and again with 20 fF more on CO and
       with 20 fF more on CO_N (row carry2_errors). In the sign-off run it found no wrong
       decision at any corner, as the report *Carry-stage benches* gives. Still open is the
       bench adder8_worst (row adder8_errors), which comes with the part *Routed 8-bit block
       gisel_adder8*.
   * - R2
     - The planted fault as first worded cannot be caught. A0, B0 and CI have equal weight, so
       exchanging CI with A0 changes none of the 32 input states. Moving the carry on the true
       side alone only creates ties of 3 against 3, which parasitics decide.
     - medium
     - The fault patch moves the carry pair onto the A0 and A0_N unit devices on both sides, and
       A0 and A0_N leave the stage. The stage then computes 2a1 + 2b1 + b0 + 2ci and decides 0
       instead of 1 on (a1, b1, a0, b0, ci) = (1, 0, 1, 1, 0), with no tie. Two [[fault]]
       entries require the logic check and the row carry2_errors to fail. The exchange is
       recorded as an equivalent circuit, and the one-sided move is written as a case and listed
       if it is not caught.
     - Covered. The fault patch moves the carry pair in the cell plan, and two [[fault]]
       entries of the sign-off configuration apply it, carry_on_lsb_device_logic (logic check)
       and carry_on_lsb_device_errors (row carry2_errors). The module gisel.cells.weights counts
       each input's unit devices on each side and judges every legal state by the difference.
       In tests/test_carry2.py, test_plan_decides_every_state_right finds the plan right on all
       32 legal states by at least one unit, and three tests apply the patches to a copy of the
       package. test_fault_decides_wrongly finds (1, 0, 1, 1, 0) decided wrongly by one unit
       and no tie. test_exchange_keeps_every_margin finds every margin of the plan unchanged.
       test_true_side_only_ties finds no wrong state but four ties, 3 against 3 on
       (1, 0, 1, 1, 0) and (0, 1, 1, 1, 0), and 4 against 4 on (1, 0, 0, 0, 1) and
       (0, 1, 0, 0, 1). These tests count units and simulate nothing. The patch also drops the LEF
       writer's refusal of an input that reaches no gate, so the faulty cell builds with A0 and
       A0_N as unconnected pins. Every sign-off run applies it, and the sign-off logic check
       fails on the faulty cell, so carry_on_lsb_device_logic is caught. On the faulty cell the
       bench carry2_lsb decides 4 vectors wrongly in each of its five load sets at every corner,
       (0, 1, 0, 0, 1), (0, 1, 1, 1, 0), (1, 0, 0, 0, 1) and (1, 0, 1, 1, 0), 20 errors in
       all, so carry_on_lsb_device_errors is caught as well. Both case patches were run once through the sign-off logic
       check on a copy of the project. The one-sided move fails it, because the stage settles
       the 4 against 4 tie on (1, 0, 0, 0, 1) the wrong way. The exchange passes it, as an
       equivalent circuit must, and is listed with its reason in tests/misses.toml.
   * - R3
     - The carry stage was modelled as transparent logic. A transparent model follows inputs
       that change while CLK is high, but the circuit keeps its decision, because a latch node
       that has fallen has no pull-up left.
     - medium
     - Liberty and Verilog model the stage as a clocked cell that samples at the rising CLK,
       with both outputs high while CLK is low and with setup and hold constraints on the data
       pins. The block's benches and logic vectors change A and B only while CLK is low.
     - Partly covered. The cell plan holds the stage as a clocked cell that samples the carry
       function at the rising CLK and holds both outputs high while CLK is low, and
       test_carry_truth_table in tests/test_carry2.py checks that function against
       2a1 + 2b1 + a0 + b0 + ci >= 4 on all 32 legal states. The Liberty files hold one preset ff
       group for each output, and the Verilog model sets both outputs at the falling CLK and the
       carry pair at the rising CLK. The sign-off configuration lists gisel_carry2_1 with its
       legal complement pairs and precharge = "!CLK", and the sign-off logic, liberty and arcs
       checks pass on it at every corner, with the setup and hold of every data pin simulated at
       one grid point. The block's logic check comes with the part *Routed 8-bit block
       gisel_adder8*.
   * - R4
     - The first precharge bound was shorter than the precharge ripple. The precharge of a
       four-stage chain passes through three NAND falls and four pull-ups, and in the review's
       schematic probes it took longer than that bound at the slow corner.
     - high
     - The bound of the row adder8_precharge is 4.0 ns at every corner. A stage that also
       precharges directly from CLK is kept as a later study.
     - Not covered in this release. The bench adder8_precharge runs on the extracted block at
       every corner and comes with the part *Routed 8-bit block gisel_adder8*.
   * - R5
     - The first energy bound failed at the fast corner. The review's estimate of the energy per
       addition on 0x55 + 0xAA at that corner was above the bound.
     - medium
     - The bound of the row adder8_energy is 10.0 pJ at every corner, on 0x55 + 0xAA with 10 fF
       on every output. The figure is checked once against the sum of CV² from the Liberty pin
       capacitances.
     - Not covered in this release. The bench adder8_energy and its hand-estimate test come with
       the part *Routed 8-bit block gisel_adder8*, and the estimate needs the Liberty files of
       the part *Characteriser, Liberty at three corners*.
   * - R6
     - The characterisation and CI budgets did not close. One deck per cell and corner put every
       side state and grid point of the carry stage into one serial process. The review estimated
       that this exceeds the characterisation budget, and on two cores the CI budget as well.
     - high on 2 cores, medium on 8
     - Decks are split by arc. The slowest side state is found at the four corner points and the
       centre of the grid before the full sweep. CI prints the core count and the time of each
       stage, so the budget is measured. The first fix also found setup and hold at one grid
       point, which the third case of the second review below replaces with a grid of slews.
     - Partly covered. The characteriser splits decks by cell, corner and arc with at most 150
       transients each, and finds the slowest side state at the four corner points and the
       centre of the grid before the full sweep. tests/test_characterise.py tests the pick of the
       slowest state with unequal delays in both orders, and tests/test_side_states.py runs the
       search on a three-input test cell and checks, at a grid point that the search skips, that
       the table holds the slowest of every side state. CI prints the core count and the time of
       each stage. For the carry stage, the probe runs all 16 legal states in which an output
       falls, and the sweep keeps two or three of them. The characterisation time is covered by
       R16 below.
   * - R7
     - OpenROAD's ``tapcell -distance`` given the template pitch places taps at twice that
       distance in interior rows and staggers odd rows. Some cells are then farther than 15 um
       from any tap contact, which breaks LU.2 and LU.3.
     - medium
     - The template sets the tap pitch to 56 sites (26.88 um) at most, start to start, in every
       row. The block flow is to place the taps itself, evenly in every row at that pitch or
       less, instead of with ``tapcell``.
     - Partly covered in this release. The template holds the tap pitch and the rule of a tap
       at each end of every row, and ``gisel.template.tap_starts`` places the taps of a row by
       them (its unit tests try a pitch one site past 56 and rows of many lengths). The user
       guide gives the same rules (checked against the template by the user guide test). The
       full cover is the sign-off of the routed block (DRC with Magic's full rules), which comes
       with the part *Routed 8-bit block gisel_adder8*.
   * - R8
     - The offset margin had no number, and a non-number bound cannot be locked in the limits
       file. A DC source on the gates of one side also misses any imbalance of the output loads.
     - medium
     - The margin is the largest DC source in series with the gate of a deciding LSB input
       device at which both one-LSB senses still decide right, on the extracted stage with block
       loads, min 500 mV. Load imbalance is covered by the unequal-load runs of R1.
     - Covered. The bench carry2_offset lowers the deciding gate of the carry pair through a
       DC source in series, in both one-LSB senses, on the extracted stage with block loads at
       every corner (row carry2_offset_margin), and runs once more in each of 30 mismatch
       samples at tt_027C_3v00 (row carry2_offset_yield). Both rows hold, and the report
       *Carry-stage benches* gives the margins and their spread over the samples.
       test_offset_margin_against_the_unit_current_over_its_gm in tests/test_bench_figures.py,
       run by ``make crosscheck`` after every sign-off run, compares the typical margin with the
       deciding unit's current over its transconductance.
   * - R9
     - A comparison with the kit's high-voltage cell library cannot be built here, because only its
       flow configuration is installed, not its cells.
     - low
     - None is possible on this machine. The comparison study is to use sky130_fd_sc_hd, which is
       installed, and the characteriser is to accept a corner of your own, so that you can
       characterise at your own supply. No comparison with the high-voltage library is claimed.
     - Nothing covers it, and no claim is made.

Second review of the plan
-------------------------

A second review of the plan found four more cases, with no simulation run for any of them. The
last column states the rule that each part must meet, and what of it is built.

.. list-table::
   :header-rows: 1
   :widths: 28 18 16 38

   * - Case
     - Where
     - Status in this release
     - What covers it
   * - Routing beside or over gisel_carry2_1 couples onto one latch node and decides the one-LSB
       vector wrongly. The buffers isolate the output pins, but the LEF blocks only drawn
       shapes, so a router can run a net on a free met1 track beside a long latch wire. The
       benches run the bare cell and one routing of the block, so they can all pass.
     - the plan, sections Carry stage, Row template (free met1 tracks) and Data flow (LEF)
     - built
     - The LEF of gisel_carry2_1 blocks met1 tracks 2 to 8 of each row over the latch wires and
       the first inverters, and met2 between the two rows' latch tracks
       (test_lef_blocks_routing_over_and_beside_the_latch in tests/test_carry2_layout.py).
       ``python -m gisel.coupling`` extracts with Magic every met1, met2 and met3 wire next to the
       latch that the LEF leaves free, and the bench carry2_lsb runs
       every legal vector with the one that couples most unequally onto the two latch nodes,
       switching with CLK in both directions (row carry2_errors), at every corner.
       tests/test_coupling.py repeats the extraction and requires the bench to hold that wire's
       capacitances, and a test on stand-in cells shows that the bench's wire reaches the latch.
   * - The row adder8_precharge accepts a CLK low time after which DONE is still high from the
       previous addition. The sum comes out right, but a user who raises CLK and waits for DONE
       as the port table says takes a stale sum.
     - the plan, sections Benches and studies (adder8_precharge), Self-clocked chain and The
       8-bit block (DONE)
     - not built yet, listed in signoff/pending
     - The bench adder8_precharge must also require that DONE has fallen before CLK rises, and
       must use a next addition that reverses every carry. The port table of gisel_adder8 must
       state the same rule. The limit of the row is unchanged. Part *Routed 8-bit block
       gisel_adder8*.
   * - Setup and hold of the carry stage found at one slew point per pin can be too optimistic
       at other slews. Timing analysis then passes a path on which the stage samples the old
       carry, and the Liberty file reports no violation.
     - the plan, sections Characterisation and Carry stage (setup and hold constraints)
     - built
     - Setup and hold are found over a grid of 0.05, 0.5 and 2.0 ns of data slew and of CLK
       slew, with the two pins of each complement pair switching together, and are written as
       two-dimensional constraint tables. tests/test_clocked.py checks that the grid holds both
       ends of the slew index and refuses one that does not, and compares one setup with a
       second ngspice run. The sign-off arcs check simulates every setup and hold at one grid
       point.
   * - The load index of the Liberty tables ends below the load of one full-adder carry input,
       so gisel_fa_1 driving the next gisel_fa_1, and the CO of gisel_carry2_1, lie outside
       their tables.
     - the plan, section Characterisation (load index)
     - partly built, listed in signoff/pending
     - The load index runs from 1 to 80 fF times the drive, and max_capacitance of every output
       is the last point, in the Liberty files of every corner (tests/test_liberty.py reads the
       index of every table). Every net of gisel_adder8 must still be checked to lie inside its
       driver's range. Part *Routed 8-bit block gisel_adder8*.

Third review of the plan
------------------------

A third review took the plan's characterisation changes, the comparison study and the
sequential cells. Of its findings, this release builds the part of R16 that concerns the
characteriser. R14, R15, R17 and R18 come with the parts that they concern.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The budget lines added to 59 minutes against 60. Adding the full adder, NAND2, BUF and
       the two flip-flops to the 2,350 transients of each corner gives about 4,000 per corner,
       about 7 minutes of characterisation on 8 cores, past the 5-minute line, and on 2 cores
       CI would take about 139 minutes.
     - medium
     - The flip-flops get a 3-minute line of their own and the sign-off reserve drops from 35 to
       20 minutes, so the lines add to about 47 minutes on 8 cores. A 2-core CI run is a known
       miss, to be written down when it happens. The characteriser loads a model include of the
       two thick-oxide devices instead of the kit's whole file, sets each run with ``alter``
       instead of ``alterparam`` and ``reset``, takes a step control chosen against 1 ps
       reference runs, and runs all corners in one pool.
     - CI prints the core count, the time of each stage and, in ``make lib``, the transients and
       ngspice time of each corner. In the ``make lib`` run on 8 cores that wrote the committed
       Liberty files, characterisation of the 16 cells took 262 s for the three corners, with
       1,258, 1,258 and 1,222 arc transients and 1,919, 1,915 and 1,836 constraint transients
       at ff_000C_3v30, tt_027C_3v00 and ss_085C_2v70. Two CI runs on clean clones of the same
       work then took 286 s and 332 s (2,221 s and 2,585 s of ngspice), so the first release's
       cells sit at the 5-minute line and went past it on the slower run.
       tests/test_step_control.py holds each deck kind within its agreement with the 1 ps
       reference, and tests/test_include.py the include's refusals.

Fourth review of the plan
-------------------------

A fourth review took the second form of the carry stage (double height, a footed tail with an EN
pin, every stage precharged by the block CLK), the resized NAND2 and the restated budgets. This
release builds the second form of gisel_carry2_1 and its benches. The block that R19 to R21
also concern comes with the part *Routed 8-bit block gisel_adder8*.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - One tie cell on both CI_N and EN of the first stage lets the channel charge of the upper
       tail pull the tie's output from 2.70 V to 2.05 V at ss as CLK rises, just as CI_N
       decides, and the offset margin falls under 0.4 V.
     - high
     - The first stage's EN has a gisel_tiehi_1 of its own, and carry2_offset runs once more
       with EN, CI and CI_N driven by the block's tie cells.
     - carry2_offset at every corner prints ``margin_tie_mv`` beside the ideal-source margins,
       and ``margin_mv``, which the row carry2_offset_margin judges, is the smaller of the two.
       The bench carry2_chain ties stage 0's EN with its own gisel_tiehi_1. adder8_worst on the
       extracted block comes with the block.
   * - R20
     - DONE below the logic threshold does not mean that every EN has fallen. At ss with
       2.25 ns of CLK low, EN of stages 1 to 3 stood at 1.36 V at the CLK rise, and every
       stage began to evaluate on a half-precharged pair.
     - medium
     - The port rule and adder8_precharge take DONE below 10 % of the supply, and the benches
       print every EN at the CLK rise.
     - carry2_chain at every corner requires DONE below 10 % of the supply at each CLK rise and
       prints ``en_v``, the highest EN of stages 1 to 3 at that rise, and ``early``, the stages
       that fired before their EN (tests/test_bench_figures.py requires none). adder8_precharge
       comes with the block.
   * - R21
     - The CLK net was left out of the energy. The block CLK charges about 102 fF of foot and
       precharge gates, 1.12 pJ an addition at ff, and with the full adders, output buffers and
       routing the block reaches 10.5 pJ against adder8_energy's 10.0 pJ.
     - medium
     - adder8_energy includes the CLK net and its buffer, the CLK buffer is a gisel_buf_4, and
       the foot is sized with its clock energy counted.
     - An estimate on a four-stage chain of the extracted stage at ff_000C_3v30: see the user
       guide's carry-stage section. The estimate does not close the block under 10.0 pJ, so
       adder8_energy stays in signoff/pending with the estimate. adder8_energy on the extracted
       block comes with the block.
   * - R22
     - A second clock pin would double the costliest characterisation if every data pin were
       searched against both CLK and EN.
     - low
     - The operand pins are constrained against CLK and CI and CI_N against EN, which is how
       the block uses them.
     - tests/test_enable.py and tests/test_liberty.py refuse a Liberty cell with a pin
       constrained against both clocks or CI constrained against CLK. The characterisation time
       per corner is printed by ``make lib`` and quoted in the user guide.
   * - R23
     - Sign-off's model cannot express the block's sequence on CI: a later stage sees CLK rise
       with CI and CI_N both high, then one falls, then EN rises.
     - low
     - The project claims for that sequence only what carry2_setup runs on a two-stage chain.
       The characteriser's setup of CI and CI_N against EN starts from the pair high at the CLK
       rise, as the block does, but sign-off does not simulate it.
     - carry2_setup at every corner (row carry2_setup_margin), and tests/test_clocked.py, which
       compares one CI setup against EN with a plain ngspice run of the same sequence.
   * - R24
     - On the built stage, the four-stage chain decided wrong at ff with 3.3 V and 85 C, and at
       ff_000C_3v30 with cell-driven operands.
     - high
     - Wider first-inverter nfets and cross-coupled pfets, narrower first-inverter pfets.
     - Rows carry2_chain_hot, carry2_chain_driven and carry2_chain_driven_hot.
   * - R25
     - gisel_fa_1's SUM transition, the EN tables and the carry stage's Verilog model disagreed
       with the extracted cells.
     - low
     - Probes keep the slowest transition state, CLK rises sharply before EN arcs, the model
       keeps its decision.
     - tests/test_fa_side_states.py, tests/test_carry2_arcs.py, tests/test_clocked.py.
   * - R26
     - With CLK high and EN low both latch nodes float, so a waiting stage decides by leakage.
     - low
     - The user guide says to raise EN soon after CLK, and names the operand drivers.
     - The user guide, Carry stage.
