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
     - in gisel_tap_1 only, a p-tap from y = 0.135 um to 0.37 um and an n-tap from y = 3.70 um
       to 3.935 um, both from x = 0.135 um to W - 0.135 um. Around the n-tap, nsdm replaces psdm
       from y = 3.69 um to 4.07 um.
   * - Tap pitch
     - at most 56 sites (26.88 um) from the start of one tap to the start of the next
   * - Row ends
     - a tap at each end of every row, with 0 sites between the tap and the end of the row
   * - Cell width
     - a whole number of sites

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
     - inverter input
   * - Y
     - output
     - li1
     - inverter output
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

A and Y are vertical li1 strips on li1 tracks, and each spans met1 signal tracks 1 to 9, so a
router can reach them from any signal track. VPB and VNB are the n-well and the substrate under
the cell. They are connected to VPWR and VGND
only through the taps of the row, and a row without taps leaves them floating.

Antenna data
------------

The cell LEFs and the technology LEF carry the data that a router needs for the antenna rules.
Each input pin carries ANTENNAGATEAREA, the gate area that the pin's poly reaches, and each
output pin carries ANTENNADIFFAREA, the source and drain diffusion on its net. Both are written
from the cell plan and the drawn devices.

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

Timing and power views
----------------------

The Liberty files are written by gisel's own characteriser, which runs ngspice on the netlists
with parasitics that ``signoff extract`` writes (build/extracted/CELL.spice). The device models
are those of the PDK, libs.tech/combined/sky130.lib.spice, in the section of the corner's
process. There is one Liberty file per corner, lib/gisel__CORNER.lib, and each holds the full
library header (units, thresholds, operating conditions and the voltage map).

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
       the drive) of the grid. The full grid is then run in the states that were slowest at any
       of those points, and each table entry holds the slowest of them.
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

Decks are split by cell, corner and arc, with at most 150 transients each, and run in a pool of
one ngspice process per core. Each deck loads the models once and steps through its grid points
and side states with ``alterparam`` and ``reset``. Every figure is written by the deck into a
results file, and a missing or unreadable figure stops the run.

The tap and fill cells have no signal pins. Their Liberty cells hold the area, the supply pins
and the leakage, and are marked ``dont_use`` so that synthesis does not pick them.

The Verilog models in verilog/ take their ``specify`` delays from the typical corner, from the
cell_rise and cell_fall tables at the centre point of the grid (input slew 0.2 ns, load 8 fF
times the drive). A comment in each model names that entry.

``make datasheets`` writes a one-page datasheet of each cell into build/datasheets. It shows the
layout, the pins and the function, and, for each corner, the delay, transition and energy of
every arc at the same centre point, the input capacitance and the leakage. Its footer names the
Liberty files that the figures were read from.
