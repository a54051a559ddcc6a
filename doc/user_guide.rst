gisel user guide
================

gisel cells are thick-oxide standard cells for the SKY130 process (the sky130A PDK). Every
transistor is a sky130_fd_pr__nfet_g5v0d10v5 or a sky130_fd_pr__pfet_g5v0d10v5 with a gate length
of 0.5 um or more, so the cells run from supplies of 2.7 V to 3.3 V. All cells are built on one
row template, and any cell can abut any other in a row of gisel_site sites.

Row template
------------

Every number of the template is held in one module (gisel/template.py). The cell generators,
the technology LEF and the routing track set are all written from it. In the table, y is measured
upwards from the bottom rail line of a cell in its normal orientation, x from its left edge, and W
is the cell width.

.. list-table:: Row template
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Row height
     - 4.07 um, which holds 11 met1 tracks
   * - Site
     - gisel_site, 0.48 um wide and 4.07 um high, symmetry Y
   * - li1 tracks
     - vertical, pitch 0.48 um, offset 0.24 um, wire width 0.17 um
   * - met1 tracks
     - horizontal, pitch 0.37 um, offset 0.185 um, wire width 0.14 um
   * - met2 tracks
     - vertical, pitch 0.48 um, offset 0.24 um, wire width 0.14 um
   * - met3 tracks
     - horizontal, pitch 0.74 um, offset 0.37 um, wire width 0.30 um
   * - met4 tracks
     - vertical, pitch 0.96 um, offset 0.48 um, wire width 0.30 um
   * - met5 tracks
     - horizontal, pitch 3.33 um, offset 1.665 um, wire width 1.60 um
   * - met1 signal tracks
     - tracks 1 to 9, at y = 0.555 um to 3.515 um, are free for signals. Tracks 0 and 10 lie
       under the rails.
   * - met1 rails
     - VGND centred on the bottom edge and VPWR centred on the top edge, each 0.48 um wide
   * - li1 rails
     - 0.17 um wide, centred on each edge, joined to the met1 rail by an mcon at every site
       centre (x = 0.24 um + k × 0.48 um)
   * - n-well
     - y from 1.92 um to 4.40 um, x from -0.33 um to W + 0.33 um
   * - Thick oxide (hvi)
     - y from 0 um to 4.40 um, x from -0.33 um to W + 0.33 um
   * - hvntm
     - y from 0.555 um to 1.675 um across the whole cell width, in every cell including the
       tap and the fill
   * - Implants
     - psdm from 0 um to 0.38 um along VGND, nsdm from 0.38 um to 1.92 um, psdm from 1.92 um
       to 4.07 um
   * - Edge keepouts
     - poly 0.105 um, diffusion 0.15 um and tap 0.135 um, measured from the rail lines and
       from the left and right edges
   * - nfet row
     - diffusion from 0.74 um to 1.49 um, which limits an nfet finger to 0.75 um
   * - pfet row
     - diffusion from 2.25 um to 3.75 um, which limits a pfet finger to 1.5 um
   * - Tap strips
     - in gisel_tap_1 only, a p-tap from y = 0.18 um to 0.37 um and an n-tap from y = 3.33 um
       to 3.565 um, both from x = 0.135 um to W - 0.135 um. Around the p-tap, psdm runs from
       y = 0 um to 0.495 um and nsdm from there to 1.92 um. Around the n-tap, nsdm replaces psdm
       from y = 3.205 um to 3.69 um, so psdm still runs along the top edge.
   * - Tap pitch
     - at most 56 sites (26.88 um) from the start of one tap to the start of the next
   * - Row ends
     - a tap at each end of every row, with 0 sites between the tap and the end of the row
   * - Cell width
     - a whole number of sites
   * - Gate pitch
     - 0.96 um (two sites) between adjacent gates of the static cells, so that every gate and every
       contacted column lies on a li1 track. The output fingers of gisel_buf_4 sit at the contacted
       pitch of 0.78 um (the 0.5 um gate, 0.055 um from gate to contact on both sides and the
       0.17 um contact), which saves a site, and each of its output columns is widened onto the
       nearest li1 track. The closer pitch of two series gates with no contact between them saves
       no site in gisel_nand2_1 or gisel_nand2_2, because their pfets take a contact between the
       same two gates, so it is not used.
   * - Double-height site
     - gisel_site_dbl, 0.48 um wide and 8.14 um high, symmetry Y. It covers a row and the flipped
       row above it, and the upper row of a double-height cell is its lower row mirrored about
       y = 4.07 um.
   * - Double-height rails
     - VGND centred on the bottom and top edges (y = 0 um and 8.14 um) and VPWR centred on
       y = 4.07 um, each 0.48 um wide on met1 and 0.17 um wide on li1, with an mcon at every site
       centre on all three
   * - Double-height n-well
     - one piece from y = 1.92 um to 6.22 um across the VPWR rail, x from -0.33 um to W + 0.33 um
   * - Double-height thick oxide (hvi)
     - y from 0 um to 8.14 um, x from -0.33 um to W + 0.33 um
   * - Double-height hvntm
     - y from 0.555 um to 1.675 um and from 6.465 um to 7.585 um, across the whole cell width
   * - Double-height implants
     - psdm from 0 um to 0.38 um along VGND, nsdm from 0.38 um to 1.92 um, psdm from 1.92 um to
       6.22 um across VPWR, nsdm from 6.22 um to 7.76 um, psdm from 7.76 um to 8.14 um along the
       top VGND

The edge keepouts hold poly, diffusion and tap back from the cell boundary, so that the shapes of
two abutting cells keep their spacing in any order of the cells. The implants, wells and rails run
across the whole cell and join those of the neighbouring cells.

Placing cells
-------------

Place the cells in rows of gisel_site. Every second row is flipped upside down (orientation FS in
DEF), so that two neighbouring rows share one VPWR or one VGND rail and the n-wells of a VPWR
pair merge.

No logic cell contains a tap. The n-well and the substrate under a row are tied to the supplies
only by gisel_tap_1, and every row therefore needs its own taps:

- Place a gisel_tap_1 in every row at most every 56 sites, counted from the start of one tap to
  the start of the next. This keeps every diffusion within the latch-up distance of a tap
  contact (LU.2 and LU.3).
- Place a tap on the first two sites and on the last two sites of every row, because a cell at
  either end of a row has a tap on one side only.

The function ``gisel.template.tap_starts`` gives the first site of every tap in a row of a given
length, with a tap at each end and the others spread evenly. It refuses a pitch above 56 sites.
The block flow places its taps from it, so the rule is held in one place.

Fill every empty site in a row with gisel_fill_1, gisel_fill_2 or gisel_fill_4. The fill cells
continue the n-well, the thick oxide, hvntm, the implants and the rails. A gap of one site would
break the hvntm spacing rule (hvntm.2), and a gap of two sites would break the n-well spacing
rule (nwell.2a).

Cells and pins
--------------

.. list-table:: Cells
   :header-rows: 1
   :widths: 18 32 18 32

   * - Cell
     - Function
     - Sites (width)
     - Pins
   * - gisel_inv_1
     - Y = !A
     - 3 (1.44 um)
     - A, Y, VPWR, VGND, VPB, VNB
   * - gisel_inv_2
     - Y = !A
     - 5 (2.40 um)
     - A, Y, VPWR, VGND, VPB, VNB
   * - gisel_inv_4
     - Y = !A
     - 8 (3.84 um)
     - A, Y, VPWR, VGND, VPB, VNB
   * - gisel_nand2_1
     - Y = !(A&B)
     - 5 (2.40 um)
     - A, B, Y, VPWR, VGND, VPB, VNB
   * - gisel_nand2_2
     - Y = !(A&B)
     - 9 (4.32 um)
     - A, B, Y, VPWR, VGND, VPB, VNB
   * - gisel_buf_1
     - X = A
     - 5 (2.40 um)
     - A, X, VPWR, VGND, VPB, VNB
   * - gisel_buf_2
     - X = A
     - 7 (3.36 um)
     - A, X, VPWR, VGND, VPB, VNB
   * - gisel_buf_4
     - X = A
     - 10 (4.80 um)
     - A, X, VPWR, VGND, VPB, VNB
   * - gisel_fa_1
     - SUM = A^B^CI, COUT = (A&B)|(A&CI)|(B&CI)
     - 31 (14.88 um)
     - A, B, CI, SUM, COUT, VPWR, VGND, VPB, VNB
   * - gisel_tiehi_1
     - HI = 1
     - 3 (1.44 um)
     - HI, VPWR, VGND, VPB, VNB
   * - gisel_tielo_1
     - LO = 0
     - 3 (1.44 um)
     - LO, VPWR, VGND, VPB, VNB
   * - gisel_tap_1
     - ties the n-well to VPWR and the substrate to VGND
     - 2 (0.96 um)
     - VPWR, VGND
   * - gisel_fill_1
     - none
     - 1 (0.48 um)
     - VPWR, VGND, VPB, VNB
   * - gisel_fill_2
     - none
     - 2 (0.96 um)
     - VPWR, VGND, VPB, VNB
   * - gisel_fill_4
     - none
     - 4 (1.92 um)
     - VPWR, VGND, VPB, VNB

.. list-table:: Pins
   :header-rows: 1
   :widths: 15 15 20 50

   * - Pin
     - Direction
     - Layer
     - Meaning
   * - A
     - input
     - li1
     - input of an inverter, NAND2, buffer or full adder
   * - B
     - input
     - li1
     - second input of a NAND2 or a full adder
   * - CI
     - input
     - li1
     - carry input of a full adder
   * - SUM, COUT
     - output
     - li1
     - sum and carry output of a full adder
   * - Y
     - output
     - li1
     - output of an inverter or NAND2
   * - X
     - output
     - li1
     - output of a buffer
   * - HI, LO
     - output
     - li1
     - constant 1 of gisel_tiehi_1, constant 0 of gisel_tielo_1
   * - VPWR
     - inout
     - met1
     - supply, the rail on the top edge
   * - VGND
     - inout
     - met1
     - ground, the rail on the bottom edge
   * - VPB
     - inout
     - n-well
     - body of the pfets
   * - VNB
     - inout
     - p-substrate
     - body of the nfets

The inputs and outputs are li1 shapes on li1 tracks. The inputs and the inverters' outputs span
met1 signal tracks 1 to 9. Every other output meets at least two signal tracks where no wire of
the cell covers it, so a router can always reach it. VPB and VNB are the n-well and the substrate under
the cell. They are connected to VPWR and VGND
only through the taps of the row, and a row without taps leaves them floating.

Antenna data
------------

The cell LEFs and the technology LEF carry the data that a router needs for the antenna rules.
Each input pin carries ANTENNAGATEAREA, the gate area that the pin's poly reaches, and each
output pin carries ANTENNADIFFAREA, the source and drain diffusion on its net. The output of a
tie cell also carries ANTENNAGATEAREA, because it holds the gate of the cell's other device. Both
are written from the cell plan and the drawn devices.

.. list-table:: Antenna areas
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - ANTENNAGATEAREA of A (um²)
     - ANTENNADIFFAREA of Y (um²)
   * - gisel_inv_1
     - 1.125
     - 0.59625
   * - gisel_inv_2
     - 2.25
     - 0.63
   * - gisel_inv_4
     - 4.5
     - 1.26

The technology LEF carries the antenna model OXIDE1 and, for every routing and cut layer, the
largest ratio of etched area to gate area, without a diode on the net (ANTENNASIDEAREARATIO,
ANTENNAAREARATIO) and with one (the PWL tables ANTENNADIFFSIDEAREARATIO and
ANTENNADIFFAREARATIO). The ratios are those of the antenna rules in the SKY130 design rules
(Table Ig), and each line of the LEF names its rule. For li1 and the metals the etched area is
the side area of the wire, and for the cuts it is the cut area. A diode of 0.0125 um² or less
earns no credit, and the full credit in the table applies from 0.0225 um².

.. list-table:: Antenna ratios
   :header-rows: 1
   :widths: 20 30 20 30

   * - Layers
     - Rules
     - Without a diode
     - With a diode of D um²
   * - li1
     - ar.li.1
     - 75
     - 75 + 450 D
   * - mcon
     - ar.mcon.1
     - 3
     - 3 + 18 D
   * - met1 to met5
     - ar.met1.1 to ar.met5.1
     - 400
     - 2600 + 400 D
   * - via to via4
     - ar.via.1 to ar.via4.1
     - 6
     - 6 + 36 D

Sign-off's DRC runs no antenna rules. The block flow therefore checks antennas with OpenROAD's
``check_antennas`` after routing, and repairs what it finds with ``repair_antennas``.

Devices
-------

The inverters use the kit's usual thick-oxide ratio. Drive 1 has one pfet of W 1.5 um and one
nfet of W 0.75 um, both at L 0.5 um. Each device is as wide as its row of the template allows.
Drives 2 and 4 use two and four fingers of the same devices, and one device generator serves
every drive.

.. list-table:: Inverter devices
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - pfet (sky130_fd_pr__pfet_g5v0d10v5)
     - nfet (sky130_fd_pr__nfet_g5v0d10v5)
     - Fingers
   * - gisel_inv_1
     - W 1.5 um, L 0.5 um
     - W 0.75 um, L 0.5 um
     - 1
   * - gisel_inv_2
     - W 1.5 um, L 0.5 um
     - W 0.75 um, L 0.5 um
     - 2
   * - gisel_inv_4
     - W 1.5 um, L 0.5 um
     - W 0.75 um, L 0.5 um
     - 4

W is the width of one finger. The device generator refuses a gate length below 0.5 um (poly.13),
a finger narrower than 0.42 um (difftap.2) and any model other than the two above. ``gisel build``
takes the PDK name from its ``--pdk`` option or from the ``PDK`` environment variable, and refuses
any PDK but sky130A.

NAND2, buffers and tie cells
----------------------------

These cells are drawn by one layout module (gisel/cells/layout.py) from the same template. Each
cell is a row of gates that run from the nfet row through the gap to the pfet row, with adjacent
gates two sites apart unless a closer pitch saves a site (see the row template table). Every gate
and every contacted diffusion column at the two-site pitch lies on a li1 track, so an input pin is
a li1 strip over its own gate. Gates of one net that are neighbours are joined by a poly bar in the
gap, and other gates of that net by a met1 strap. The node between two series nfets takes no
contact.

gisel_nand2_1 has one series stack of two 0.75 um nfets, A next to Y and B next to VGND, and one
1.5 um pfet per input. The pfets share their middle column, which is Y, and the outer nfet column
(also Y) joins it by a li1 jog under the A gate, so the input pins start at met1 track 3, above that
jog. Because A is next to Y, a transition on A with B high never charges the node between the
nfets, which B holds at VGND. The input next to Y gives the faster fall at fast input slews, and the one
next to VGND at slow ones. In the typical Liberty of the sign-off run (make lib), A falls faster
than B at input slews up to 0.1 ns and B is the faster from 0.2 ns. gisel_nand2_2 is two such stacks, mirrored so that they share VGND,
and two pfets per input. Its two A gates are strapped on met1 track 4 and its two pfet Y columns on
met1 track 7.

A buffer is an inverter of a small first stage followed by an output inverter of the same size
as the inverter of that drive. Both stages sit in one diffusion per row and share its source
column. The diffusion steps down from the output width to the first stage's width one end extension
from the output gate, and the shared column takes the contacts of the narrower width. The first
stage of drives 1 and 2 is 0.42 um over 0.84 um, a gate area of 0.63 um² against the 1.125 um² of
gisel_inv_1, which keeps the input light. Its narrow pfet leaves room to contact the input gate
above the pfet row, so the first stage's output crosses to the output gates in li1 through the gap
and the input pin covers met1 tracks 8 and 9. The first stage of drive 4 is a full finger pair, so
that it drives four output fingers with a fanout of four. Its input is contacted in the gap (met1
tracks 4 and 5), and the first stage's output crosses under it on met1 track 3.

A tie cell holds its output through a device, and the gate of that device through the other
device. In gisel_tiehi_1 the pfet drives HI and its gate is held low by the nfet, whose gate is HI.
In gisel_tielo_1 the nfet drives LO and its gate is held high by the pfet, whose gate is LO. The
pfet and the nfet of a tie cell share a column but not a gate, so the nfet gate is contacted in
the gap and the pfet gate above the pfet row.

.. list-table:: Static cell devices
   :header-rows: 1
   :widths: 55 15 15 15

   * - Devices
     - Model
     - W (um)
     - Fingers
   * - gisel_nand2_1 series nfets (MNA0, MNB0)
     - nfet
     - 0.75
     - 1 each
   * - gisel_nand2_1 pfets (MPA, MPB)
     - pfet
     - 1.5
     - 1 each
   * - gisel_nand2_2 series nfets (MNA0 to MNA1, MNB0 to MNB1)
     - nfet
     - 0.75
     - 1 each
   * - gisel_nand2_2 pfets (MPA, MPB)
     - pfet
     - 1.5
     - 2 each
   * - gisel_buf_1 and gisel_buf_2 first stage nfet (MNI)
     - nfet
     - 0.42
     - 1
   * - gisel_buf_1 and gisel_buf_2 first stage pfet (MPI)
     - pfet
     - 0.84
     - 1
   * - gisel_buf_4 first stage nfet (MNI)
     - nfet
     - 0.75
     - 1
   * - gisel_buf_4 first stage pfet (MPI)
     - pfet
     - 1.5
     - 1
   * - gisel_buf_1, gisel_buf_2 and gisel_buf_4 output nfets (MNO)
     - nfet
     - 0.75
     - 1, 2 and 4
   * - gisel_buf_1, gisel_buf_2 and gisel_buf_4 output pfets (MPO)
     - pfet
     - 1.5
     - 1, 2 and 4
   * - gisel_tiehi_1 and gisel_tielo_1 nfet (MN)
     - nfet
     - 0.42
     - 1
   * - gisel_tiehi_1 and gisel_tielo_1 pfet (MP)
     - pfet
     - 0.84
     - 1
   * - gisel_fa_1 carry mirror nfets (MNGA, MNGB, MNCI, MNCA, MNCB)
     - nfet
     - 0.75
     - 1 each
   * - gisel_fa_1 carry mirror pfets (MPGA, MPGB, MPCI, MPCA, MPCB)
     - pfet
     - 1.5
     - 1 each
   * - gisel_fa_1 sum mirror nfets (MNSN, MNTC, MNTB, MNTA, MNSA, MNSB, MNSC)
     - nfet
     - 0.42
     - 1 each
   * - gisel_fa_1 sum mirror pfets (MPSN, MPTC, MPTB, MPTA, MPSA, MPSB, MPSC)
     - pfet
     - 0.84
     - 1 each
   * - gisel_fa_1 output nfets (MNCO, MNSO)
     - nfet
     - 0.75
     - 1 each
   * - gisel_fa_1 output pfets (MPCO, MPSO)
     - pfet
     - 1.5
     - 1 each

Both inputs of a NAND2 are characterised, each with the other input high. A tie cell has no
timing arcs, and its Liberty file gives the function and the leakage only. Its one leakage state
draws less current than ngspice resolves (a few 1e-17 A of either sign), so the characteriser
writes a leakage under 1e-6 nW as 0 and refuses one further below 0.

Full adder
----------

gisel_fa_1 is the mirror adder of "Topic 9: Arithmetic Circuits and Datapaths" (The Mirror
Adder). The carry mirror pulls the inverted carry CON low when A and B are both high, or when CI
and either of them are high, and pulls it high in the complementary cases through the same network
of pfets. The sum mirror forms the inverted sum SN from A, B, CI and CON in the same way. An
inverter on each node drives COUT and SUM, so the cell has 28 devices. Every pfet takes the gate of
its nfet, and no path of the carry mirror holds more than two series devices.

.. list-table:: Full adder nodes
   :header-rows: 1
   :widths: 20 80

   * - Node
     - Meaning
   * - CON
     - inverted carry, the carry node, between the B and CI devices of the carry mirror
   * - SN
     - inverted sum, between the CON and CI devices of the sum mirror
   * - NC, PC
     - node of the parallel A and B devices under the carry mirror's CI device
   * - NG, PG
     - node between the series A and B devices of the carry mirror
   * - NS, PS
     - node of the parallel A, B and CI devices under the sum mirror's CON device
   * - NT1, PT1, NT2, PT2
     - nodes of the series A, B and CI devices of the sum mirror

The carry mirror and the two output inverters use the devices of gisel_inv_1, and the sum mirror,
which drives only the SUM inverter, uses 0.42 um nfets and 0.84 um pfets. The layout holds three
diffusion strips: the COUT inverter with the carry mirror, the sum mirror, and the SUM inverter.
The carry node is a single diffusion column in each row, shared by the CI device and a B device,
so the CI devices are the ones next to it. The sum mirror begins with its CON gate to keep the
carry node's met1 wire short. CI, CON and SN, which switch together when CI ripples through, lie
on met1 tracks whose neighbours carry A, B or nodes that hold still in that case. COUT is on the
left edge and SUM on the right edge.

In gisel_adder8 the CI of bit 2k is driven by the buffered CO of a carry stage, and the COUT of bit
2k drives the CI of bit 2k+1. The carry mirror's CI pair is one finger in each row, as are its A
and B pairs. The rest of the CI capacitance is the two CI pairs of the sum mirror. The unit test
of the CI sizing drives a chain of two adders from gisel_inv_1, with 10 fF for the rest of the
carry stage's load and 5 fF on the second SUM, on the schematic at the typical corner, and varies
the width of every sum mirror pfet.

.. list-table:: CI sizing (schematic, tt_027C_3v00, input edges of 50 ps)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Sum pfet W (um)
     - CI capacitance (fF)
     - Input to second SUM, rise / fall (ps)
     - Input to first COUT, rise / fall (ps)
   * - 0.42
     - 5.29
     - 870 / 1082
     - 451 / 417
   * - 0.63
     - 5.65
     - 922 / 1003
     - 465 / 434
   * - 0.84
     - 6.02
     - 972 / 967
     - 479 / 450
   * - 1.05
     - 6.39
     - 1022 / 952
     - 493 / 467

At 0.84 um the slower SUM edge is fastest, and every narrower pfet saves CI capacitance only by
slowing that edge. CI therefore has the smallest capacitance that this delay allows. Extraction
adds the wiring of three gates and the pin, so the Liberty files give CI 10.84 fF at
tt_027C_3v00 (11.05 fF at ff_000C_3v30 and 10.66 fF at ss_085C_2v70), against 14.62 fF for A and
14.48 fF for B, which each reach four gates. Plan for about 11 fF when you load a carry output
with a full adder.

.. list-table:: Full adder delays at input slew 0.2 ns and load 8 fF, rise / fall (ps)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Arc
     - ff_000C_3v30
     - tt_027C_3v00
     - ss_085C_2v70
   * - CI to COUT
     - 314.1 / 354.4
     - 397.1 / 447.2
     - 552.3 / 611.0
   * - CI to SUM
     - 568.6 / 558.8
     - 733.0 / 740.0
     - 1036.2 / 1069.0
   * - A to COUT
     - 319.8 / 378.3
     - 414.7 / 488.3
     - 591.5 / 675.7
   * - A to SUM
     - 603.8 / 579.0
     - 789.4 / 780.6
     - 1125.8 / 1135.3

The delays are entries of the committed Liberty files, which the ``make lib`` run on 8 cores that
added the full adder wrote for every cell. The SUM arcs are non-unate, and each entry of their
tables holds the slowest of the side states that the probes keep (see Timing and power views).

Carry stage
-----------

gisel_carry2_1 is the two-bit carry stage of the self-clocked differential adder described in
"A Simple Ratioed Self-Clocked Regenerative Differential Multistate Adder" (section II). It
decides the carry c(2k+2) from bit pair 2k+1 (weight 2), bit 2k (weight 1) and the incoming carry
c(2k) (weight 1). The carry is 1 when 2a1 + 2b1 + a0 + b0 + ci is 4 or more. The complement
inputs sum to 7 minus the true sum, so the stage compares two weighted sums that never tie, and
the closest decision is one unit apart.

The circuit is a StrongARM sense amplifier. Each side holds seven nfet input units of one size
between the tail node T and its inner node, two for each bit of weight 2 and one for each input
of weight 1. The true side discharges the latch node QN, and the complement side the latch node
Q. Below both sides sits a footed tail: upper tail nfets gated by EN, each in series with a foot
nfet gated by CLK. A cross-coupled inverter pair sits above the input units, and four pfets
precharge the latch nodes and the inner nodes while CLK is low. CLK alone therefore precharges
the stage and cuts its tail, whatever EN does, and EN decides when a stage whose CLK is high
evaluates. Each latch node drives its own buffer of two inverters, and only the buffer outputs
leave the cell, so the two latch nodes carry the same load whatever is routed outside.

.. list-table:: Carry stage pins
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - A1, B1, A1_N, B1_N
     - input
     - bit 2k+1 and its complements (weight 2)
   * - A0, B0, A0_N, B0_N
     - input
     - bit 2k and its complements (weight 1)
   * - CI, CI_N
     - input
     - carry pair c(2k) from the stage below
   * - CLK
     - input
     - precharges the stage while low, and lets it evaluate while high
   * - EN
     - input
     - starts the evaluation at its rise while CLK is high. In a chain it is the NAND of the
       stage below's outputs, and the first stage ties it high with a gisel_tiehi_1 of its own.
       A second rise of EN while CLK stays high is ignored, because the stage keeps its first
       decision until CLK falls. The Liberty ff groups, clocked on CLK & EN, cannot show this.
   * - CO, CO_N
     - output
     - carry pair c(2k+2), both high while CLK is low, and one falls in evaluation

The stage samples its inputs when CLK and EN are both high, at the later of their rises, and
holds its decision until CLK falls. While CLK is high and EN is low, both latch nodes float, and
leakage makes a waiting stage decide by itself within microseconds, which the Liberty and
Verilog models do not show. Raise EN within nanoseconds of CLK, as a chain does, and keep CLK
low while a stage waits. The Liberty and Verilog models are those of a clocked cell, clocked on
CLK & EN. Both outputs are high while CLK is low, and when CLK & EN rises, CO takes A1&B1 |
(A1|B1)&(A0&B0 | A0&CI | B0&CI) and CO_N its complement. Each complement pair must be in
opposite states when the stage samples. The chain is proved with a gisel_buf_4 on each true
operand pin and a gisel_inv_1 on each complement, both fed from the true bit, and in the block
the true nets also carry the A and B inputs of the full adders of the sum (bench
carry2_chain_driven, rows carry2_chain_driven and carry2_chain_driven_hot). The operand pins
(A1, B1, A0, B0 and their complements) may change only while CLK is low, and their setup and
hold in the Liberty file are taken against CLK with EN high. CI and CI_N carry setup and hold
against EN with CLK high, because in a chain they split after CLK has risen and before EN rises.
A change of a data pin after the stage has sampled is not seen, because a latch node that has
fallen has no pull-up left.

In a chain, a later stage sees CLK rise with CI and CI_N both high, then one of them falls, and
then EN rises. Sign-off's logic check allows the pair only in opposite states, and its arcs
check switches the pair together, so neither runs this sequence. The Liberty setup of CI and
CI_N against EN is found from it (both pins high at the CLK rise, then the pin that ends low
falls), but the only claim made for the sequence is what the bench carry2_setup runs on a
two-stage chain at every corner.

.. list-table:: Carry stage devices
   :header-rows: 1
   :widths: 30 25 15 30

   * - Devices
     - Model
     - W (um)
     - Fingers
   * - input units (MT0 to MT6, MC0 to MC6)
     - nfet
     - 0.75
     - 1 each
   * - upper tail (MUT0 to MUT7, MUC0 to MUC7)
     - nfet
     - 0.75
     - 1 each
   * - foot (MFT0 to MFT7, MFC0 to MFC7)
     - nfet
     - 0.75
     - 1 each
   * - cross-coupled nfets (MNQ, MNQN)
     - nfet
     - 0.75
     - 4 each
   * - cross-coupled pfets (MPQ, MPQN)
     - pfet
     - 1.0
     - 1 each
   * - latch precharge (MRQ, MRQN)
     - pfet
     - 1.0
     - 1 each
   * - inner precharge (MRXN, MRXP)
     - pfet
     - 0.42
     - 1 each
   * - first buffer inverters (MNQB, MNQNB)
     - nfet
     - 0.75
     - 1 each
   * - first buffer inverters (MPQB, MPQNB)
     - pfet
     - 0.84
     - 3 each
   * - output inverters (MNCO, MNCO_N)
     - nfet
     - 0.75
     - 4 each
   * - output inverters (MPCO, MPCO_N)
     - pfet
     - 0.84
     - 1 each

Every gate length is 0.5 um. Each upper tail finger and its foot finger form a series pair with
its own foot node (FT0 to FT7 and FC0 to FC7) and no contact between the two gates, so a pair
takes 0.71 um of gate pitch instead of 0.78 um. The first inverter of each buffer has a
2.52 um pfet over a 0.75 um nfet, so that it switches early on a falling latch node but not on
the dip of the losing latch node while the latch decides, and the 1.0 um cross-coupled pfets
pull that node back up. A wider first pfet, a narrower first nfet or weaker cross-coupled pfets
pass the dip on to the losing output. In a chain the next stage then starts from a carry pair
that has not fully split, and the error grows from stage to stage. Every bench of the stage and the
characteriser's setup and hold trials require the losing output to stay within 10 % of the
supply.

The stage is drawn double height on gisel_site_dbl, 54 sites wide (25.92 um by 8.14 um, 211 um2),
which is the most that fits between two taps of a row. The true side lies in the lower row and
the complement side in the upper row, mirrored about the shared VPWR rail, so the two sides
match by construction. In each row, one diffusion holds the eight tail pairs, the seven input
units and the four cross-coupled fingers, and a second one the buffer's nfets. The pfets of the
latch stand over the cross-coupled fingers and those of the buffer over its nfets. The input
pins are li1 strips on the pin grid over the input units, where a router reaches them from
met1 tracks 5 to 8 of their row, and CLK and EN have their pins in the lower row over the tail.
T, CLK and EN cross the middle rail on straight met2 risers. Each latch node joins its
cross-coupled nfet columns on met1 track 3 and its pfet and its first inverter on track 7, and
the two latch wires cross the middle rail on met2 paths that are images of each other turned
half a turn, each landing on the other row's cross-coupled gates. The precharge clock on track
9 runs on past both crossings, so that each latch wire crosses it the same way. The cell's LEF
blocks met1 tracks 2 to 8 of each row over the latch and the first inverter, and met2 between
them, so that no routed net runs beside one latch node only.

The block CLK drives the foot and precharge gates of every stage through a gisel_buf_4, so the
foot's width costs clock energy in every addition. A probe deck ran a four-stage chain of the
extracted stage at ff_000C_3v30 on 0x55 + 0xAA, with the forwarding gisel_nand2_1 cells, a
gisel_fa_1 carry input and 5 fF of wire on each carry line, and CLK driven through a gisel_buf_4
from an ideal ramp, the clock buffer and the stages with their NANDs each on a supply of its own.
One evaluation and one precharge drew 1.93 pJ through the clock buffer and 6.25 pJ through the
stages and NANDs. With the review's figures for the rest of gisel_adder8 (2.7 pJ in the full
adders, 0.9 pJ in the output buffers and 0.5 pJ in the routing), the block would take about
12.3 pJ an addition against the 10.0 pJ of adder8_energy, so that row stays open until the block
is built and measured.

Sign-off judges the stage against the rows carry2_errors, carry2_delay, carry2_setup_margin,
carry2_offset_margin and carry2_offset_yield of the specification, and against the project's rows
carry2_chain_early, carry2_chain_hot, carry2_chain_driven and carry2_chain_driven_hot on the
four-stage chain, with five ngspice benches in benches/ (carry2_lsb, carry2_setup, carry2_offset,
carry2_chain and carry2_chain_driven). They run on the extracted netlists with the loads that
the stage drives in gisel_adder8. The report *Carry-stage benches* describes them and gives their
figures at each corner.

Timing and power views
----------------------

The Liberty files are written by gisel's own characteriser, which runs ngspice on the netlists
with parasitics that ``signoff extract`` writes (build/extracted/CELL.spice). There is one
Liberty file per corner, lib/gisel__CORNER.lib, and each holds the full library header (units,
thresholds, operating conditions and the voltage map).

The device models are those of the PDK's libs.tech/combined/sky130.lib.spice, in the section of
the corner's process. Loading that whole file takes several seconds per ngspice process, most of
it in device families that no gisel cell uses, so the characteriser writes one model include per
process into build/models (sky130A_tt.spice and so on). It holds the section's parameter lines,
the parameter files and global models that the section includes, and the
sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 subcircuits cut unchanged from
continuous/models_fet.spice. The include is never committed. A netlist that names any other
device, a missing kit file and a kit file without the expected section or subcircuit are
refused with an error. Sign-off keeps the kit's whole file.

.. list-table:: Corners
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
   * - ff_000C_3v30
     - ff
     - 3.3
     - 0
   * - tt_027C_3v00
     - tt
     - 3.0
     - 27
   * - ss_085C_2v70
     - ss
     - 2.7
     - 85

``gisel characterise --corner NAME`` takes one of these names, or a corner of your own written
as process, supply and temperature (for example ``tt,3.3,25``). The process must be tt, ff, ss,
sf or fs, the supply must lie between 1.62 V and 5.5 V and the temperature between -40 C and
125 C. Any other corner is refused with a message that names the fault.

``--slews`` and ``--loads`` replace the library's grid with one of your own, for example to read a
cell at a single point of interest. Each takes at least two rising values, slews in ns within
0.05 ns to 2 ns and loads in fF per unit of drive within 1 fF to 80 fF, so a load of 10 fF on a
drive-2 cell is given as 5. A library written on such a grid is not the one that CI signs off.

.. list-table:: Characterisation
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Method
   * - Delay
     - from 50 % of the supply at the input to 50 % at the output
   * - Transition
     - from 20 % to 80 % of the supply at the output
   * - Input waveform
     - a straight ramp over the full swing, lasting the table's slew divided by 0.6
   * - Input slew index
     - 0.05, 0.1, 0.2, 0.5, 1.0 and 2.0 ns
   * - Load index
     - 1, 3, 8, 20, 40 and 80 fF, times the drive. max_capacitance is the last point.
   * - Side states
     - every state of the other inputs in which the input switches the output. Each arc is run
       in every such state at the four corner points and the centre point (0.2 ns, 8 fF times
       the drive) of the grid. The full grid is then run in every state that was the slowest in
       delay or in output transition, for either output edge, at any of those points. Each delay,
       transition and energy entry holds the largest over those states.
   * - Pin capacitance
     - the charge that the input source delivers over a full edge, divided by the supply, with
       the output switching (rise_capacitance and fall_capacitance, the larger over all side
       states)
   * - Internal energy
     - the energy from VPWR and VPB over each edge, less leakage and, on a rising output, the
       load's C V². rise_power belongs to a rising output and fall_power to a falling one.
   * - Leakage
     - the power that all sources deliver at the operating point of every input state, with
       gmin set to 1e-15 S so that the solver's own conductance does not swamp the devices'
       leakage. cell_leakage_power is the mean over the states.

Each output is left to settle for 3 ns plus 0.1 ns per fF of load per unit of drive after its
input ramp. A run in which the output is not within 1 % of the supply of its rail at the end of
that time stops the characterisation with an error, rather than giving a table entry.

Decks are split by cell, corner and arc, with at most 150 transients each. All corners share one
pool of one ngspice process per core, so that the last decks of one corner overlap the first of
the next, and a line is printed as each deck ends. Each deck loads the models once and sets the
levels, ramps and loads of each run with ``alter``, which needs no ``reset``. A ``reset`` parses
the whole circuit again, model cards included, which took about 0.2 s per run on the extracted
carry stage with the include. Every figure is written by the deck into a results file, and a
missing or unreadable figure stops the run.

.. list-table:: Step control
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Time step
     - 5 ps print step and 50 ps largest step in every transient
   * - Tolerances
     - Gear integration, reltol 1e-4, trtol 1 and chgtol 1e-16 C
   * - Reference
     - a 1 ps largest step with ngspice's own trtol (7) and chgtol (1e-14 C)
   * - Agreement
     - delay, transition and setup or hold bound within 1 ps or 1 % of the reference, whichever is
       larger, and input charge, supply charge and leakage within 2 %

The default chgtol of 10 fC is larger than the charge of most nodes of a cell, so with it the
solver takes long steps through the output edges. tests/test_step_control.py runs one deck of
each kind (combinational sweep, clocked arc, setup and hold search, clocked leakage) at one grid
point with the chosen step and with the reference, and fails a figure outside its agreement. It
also checks that the chosen largest step with ngspice's own tolerances fails the combinational
sweep, and that the include gives the delay of the kit's whole file within 0.1 %.

The tap and fill cells have no signal pins. Their Liberty cells hold the area, the supply pins
and the leakage, and are marked ``dont_use`` so that synthesis does not pick them.

The Verilog models in verilog/ take their ``specify`` delays from the typical corner, from the
cell_rise and cell_fall tables at the centre point of the grid (input slew 0.2 ns, load 8 fF
times the drive). A comment in each model names that entry.

``make datasheets`` writes a one-page datasheet of each cell into build/datasheets. It shows the
layout, the pins and the function, and, for each corner, the delay, transition and energy of
every arc at the same centre point, the input capacitance and the leakage. Its footer names the
Liberty files that the figures were read from. Figures are given to three significant digits,
with trailing zeros kept (0.320 ns). The page is laid out from the top down, each block placed
below the measured extent of the one above it. Tables are set in 8 pt, and in 7 pt or 6 pt when
the page would not otherwise fit. A page that does not fit at 6 pt is refused with the name of the
block that runs off it, and no file is written.

Clocked cells
~~~~~~~~~~~~~

gisel_carry2_1 samples its inputs when CLK and EN are both high, so its Liberty cell holds two
``ff`` groups instead of a function of the inputs, one for each output:

.. code-block:: text

   ff ("IQ", "IQ_B") {
       clocked_on : "CLK & EN";
       next_state : "A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI)";
       preset : "!CLK";
   }
   ff ("IQN", "IQN_B") {
       clocked_on : "CLK & EN";
       next_state : "!(A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI))";
       preset : "!CLK";
   }

CO has the function IQ and CO_N the function IQN, and CLK and EN are both marked
``clock : true``. While CLK is low, both groups are preset and both outputs are high. When CLK &
EN rises, CO takes the carry and CO_N its complement, and only the output that falls moves. One
``ff`` group with clear and preset both on !CLK and both clear_preset_var values H describes the
same behaviour, but with it sign-off's liberty check could not follow the cell's state, and its
arcs check simulated neither the arcs of the rising CLK nor the setup and hold. With the two
groups it checks them all.

.. list-table:: Clocked tables
   :header-rows: 1
   :widths: 40 60

   * - Group
     - Contents
   * - rising_edge from CLK (cell_fall, fall_transition)
     - the output that falls at the rising CLK with EN high, in the slowest legal state
   * - preset from CLK (cell_rise, rise_transition)
     - the precharge of the same output at the falling CLK, in the slowest legal state
   * - rising_edge from EN (cell_fall, fall_transition)
     - the output that falls at the rising EN with CLK already high, in the slowest legal state
   * - internal_power from CLK (fall_power, rise_power) and from EN (fall_power)
     - the energy of the rising and of the falling CLK edge, and of the rising EN edge, in a
       state in which this output switches
   * - setup_rising and hold_rising on each data pin (rise_constraint, fall_constraint)
     - the constraint of a rising and of a falling data pin, the operand pins against CLK and CI
       and CI_N against EN, over the clock pin's slew (index_1) and the data slew (index_2)

Each CLK arc is run in the 16 legal states in which its output falls, with the side-state search
described above, so the precharge arc also holds the slowest state. Each EN arc is run the same
way after CLK has risen with EN low. Both outputs carry the table's load, and the data pins are
held at the state's levels. Before an EN arc, CLK rises at the fastest slew of the delay grid
(50 ps) and settles for 0.5 ns. The rising CLK lifts the precharged nodes above the supply
through the gate overlap of the precharge pfets, by less the slower its edge, so a slower CLK
edge makes the EN delays slightly later than the tables. The setup and hold searches against
EN start from a CLK edge of 1 ns slew.

The setup time is the time from the data pin crossing 50 % of the supply to its clock pin
crossing 50 %, the least for which the stage still decides on the new data. The hold time is the
time from the clock pin crossing 50 % to the data pin crossing 50 % towards its other level, the
least for which the stage still decides on the old data. Either can be negative. The two pins of
a complement pair switch together in opposite directions, so the rise_constraint of A1_N
belongs to the pair edge in which A1 falls. The setup of CI and CI_N against EN starts instead
from both pins high at the CLK rise, as a precharged carry pair is, and only the pin that ends
low falls, so the rise_constraint of CI belongs to the fall of CI_N. A negative setup there is a
split that may come after EN, because with both pins high the two sides tie until one falls.

.. list-table:: Setup and hold
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Method
   * - Grid
     - 0.05, 0.5 and 2.0 ns on both axes, so both ends of the slew index are included
   * - States
     - the one-LSB states in which the pin decides, which are the legal states with
       2a1 + 2b1 + a0 + b0 + ci equal to 3 or 4 in which flipping the pin's pair changes the
       carry. Each pin has 4 such states for each data edge.
   * - Trial
     - passes when, 1 ns after the end of the CLK ramp, the output that must fall is within 10 %
       of the supply of ground and the other output has stayed within 10 % of the supply. Both
       outputs carry 8 fF.
   * - Search
     - widens from a start value, doubling its step, until one trial passes and one fails, then
       halves the bracket until it is no wider than a tenth of the bound, but at most 5 ps and
       at least 0.5 ps
   * - Table entry
     - the least passing time plus the bracket width, in the slowest of the states

The weights that define the one-LSB states are found from next_state, as the smallest whole
weights that make it a comparison of the true inputs against their complements. The added
bracket width covers the effect of the solver's time step. In a probe of an earlier sizing of
the stage's schematic at tt_027C_3v00, with the CI pair bisected to 1 ps at four grid points, a
5 ps step with ngspice's own tolerances gave bounds up to 4.7 ps below those of a 1 ps step, on
the 2.0 ns data slew. The width also keeps the entry well inside the 30 % by which a shorter
time must upset the stage.

Every search runs inside the ngspice control script (``while``, ``if``, ``let`` and ``alter``),
so a deck loads the models once. The first state of each edge at a grid point
is searched in full. Every other state first runs one trial at the largest bound found so far
and is searched in full only when that trial fails, so each entry is the bound of the slowest
state. A deck holds one pin pair at up to two grid points of one CLK slew and stops at 150
transients. A search that finds no bracket within 24 trials and within 10 ns of the CLK edge, a
failed measure, a bracket that did not close or a deck that ran out of transients stops the
characterisation with an error. The one exception is a setup of CI or CI_N against EN that passes
at every trial out to 10 ns. The stage has then decided right from the tied pair by its own
offset, which mismatch can reverse, so that entry takes the setup of the pair's other edge at
the same grid point. Both edges open at one point stop the characterisation.

The capacitance of a data pin is the charge over swing of a pair edge while CLK is low, because
a pair may only switch during precharge (one of its pins falls). The capacitance of CLK comes
from its arcs, as for other inputs. Leakage is taken in the 32 legal states with CLK low and
with CLK high. With CLK high the latch holds whichever side the solver happens to settle on, so
the state is reached by a transient through the rising CLK, and the currents are read 20 ns
after it, where they must agree within 2 % with those at 15 ns. In every state the outputs must
be at the levels that the ff group gives.

The Verilog model of a clocked cell sets both outputs to 1 on the falling CLK and takes the
carry and its complement when CLK rises with EN high or EN first rises with CLK high
(``always @(posedge CLK or negedge CLK or posedge EN)``). A register of the model, ``decided``,
is set by that decision and cleared by the falling CLK, so that a later rise of EN in the same
CLK-high phase leaves the outputs as they are, as in the cell. The model's ``specify`` block
gives each output the preset cell_rise as rise delay and the rising_edge cell_fall as fall
delay from CLK, and the rising_edge cell_fall from EN, at the centre point of the delay grid,
and a ``$setuphold`` for both edges of every data pin against its clock pin at the centre of
the constraint grid (0.5 ns clock slew, 0.5 ns data slew), all from the typical corner.
Comments name the table entries.

The datasheet of a clocked cell shows the ff group, the CLK-to-output figures (the rise at the
falling CLK and the fall at the rising CLK), the EN-to-output fall, and the setup and hold of
every true data pin against its clock pin at the centre of the constraint grid.
