# gisel

gisel generates thick-oxide standard cells for the SKY130 process. Every transistor is a
sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with a gate length of 0.5 um or
more, so the cells run from supplies of 2.7 V to 3.3 V. One plan per cell writes every view of
that cell: the layout (GDS, drawn with gdsfactory 9.45.0), the schematic netlist and the LEF.
The package's own characteriser then runs ngspice on the netlists that `signoff extract` writes
and gives a Liberty file for each corner of the specification, the Verilog models with delays
taken from the typical corner, and a one-page datasheet of each cell.

The cells of this release are the carry stage, the static cells around it and the row template
cells:

- gisel_carry2_1 (two-bit self-clocked differential carry stage with a footed tail and buffered outputs, double height)
- gisel_fa_1 (static mirror full adder)
- gisel_inv_1, gisel_inv_2, gisel_inv_4 (inverters)
- gisel_nand2_1, gisel_nand2_2 (two-input NAND)
- gisel_buf_1, gisel_buf_2, gisel_buf_4 (buffers)
- gisel_tiehi_1, gisel_tielo_1 (tie cells)
- gisel_tap_1 (well and substrate tie)
- gisel_fill_1, gisel_fill_2, gisel_fill_4 (row fill)

Everything that is not built yet or does not yet meet its limit is listed, with its reason, in
signoff/pending. The user guide in doc/ describes the row template, the placement rules and the
pins.

## What you need

- Python 3.11, as `python3.11` on the path
- the SKY130 PDK, with sky130A under `$PDK_ROOT`
- Magic, netgen, KLayout, ngspice and OpenROAD, as installed on this machine
- GNU patch, which the tests use to apply the planted fault and the test cases to a copy
- the `signoff` command, which gives the project's sign-off verdict

A sign-off run ends with a verdict line. Only a last line of `SIGNOFF PASS` means that the
cells are signed off. The exit status of `signoff run` tells the verdicts apart as follows.

| last line | exit status | meaning |
|---|---|---|
| `SIGNOFF PASS` | 0 | every check passed: the cells are signed off |
| `SIGNOFF OPEN` | 0 | every check that failed is on the pending list signoff/pending; not a sign-off |
| `SIGNOFF PARTIAL` | 0 | `--only` or `--early` left checks out; not a sign-off |
| `SIGNOFF FAIL` | 1 | a check failed that is not on the pending list |
| `SIGNOFF ERROR` | 2 | the configuration can't be read |

## Set up and build

On a fresh machine you need two commands:

```
make
make test
```

`make` creates the virtual environment `.venv` on first use (`python3.11 -m venv .venv`, then
`pip install -e '.[test]'` with gdsfactory 9.45.0, liberty-parser 0.0.29, matplotlib 3.11.2 and
klayout 0.30.12 pinned). It then runs the whole chain into build/:

1. `gisel build` draws every cell and writes build/gds/CELL.gds, build/lef and build/spice.
2. `signoff extract` writes the netlists with parasitics, build/extracted/CELL.spice.
3. `gisel characterise` writes build/lib/gisel__CORNER.lib for ff_000C_3v30, tt_027C_3v00 and
   ss_085C_2v70. The three corners share one pool of one ngspice process per core, and the decks
   load a model include of the two thick-oxide devices that it writes into build/models.
4. `gisel verilog` writes build/verilog/CELL.v with the delays of the typical corner.

Each step runs again only when the package's sources have changed since the last one.

`make test` runs the unit tests with pytest, and then the chain step by step (`make build`,
`make extract`, `make lib`, `make datasheets`, `make signoff` and `make crosscheck`), printing
the time of each. `make signoff` keeps the run's output in build/signoff.log and fails exactly
when `signoff run` exits with a non-zero status, so `make test` fails on FAIL and ERROR. An OPEN
verdict does not fail `make test`, but it is still not a sign-off.

The sign-off run also runs the benches of the carry stage in benches/ (carry2_lsb, carry2_setup,
carry2_offset and carry2_chain), plain ngspice decks that it simulates on the extracted netlists
at every corner. `make crosscheck` then compares the figures of that run at the typical corner
with a second estimate of each: the stage delay with the Liberty tables, the offset margin with
the deciding unit's current over its transconductance and with a lone stage, the setup margin
with a second simulation of a lone stage, and the chain's shortest CLK low time with one stage's
precharge and the DONE NAND's fall. It also compares the energy per cycle from A of gisel_nand2_1 in
the typical Liberty with C V² of its output and inner node, from the extracted netlist.

Two more tests of `make crosscheck` hold Liberty tables in build/lib against runs in every side
state at each corner. Each SUM arc of gisel_fa_1 is run at 0.2 ns and 8 fF and at two grid points
that the side-state probes skip, with the characteriser's own decks. Its delay and transition
entries must lie within 5 % or 2 ps of the greatest state, and its energy entries within 5 %.
The arcs of gisel_carry2_1 from the rising CLK and the rising EN are run from plain decks of
their own at the four corners of the delay grid and at two more points, with the load on the
falling output alone. Their cell_fall and fall_transition entries must lie within 5 % or 2 ps of
the slowest state.

A test case that fails today stays in the suite and is listed in tests/misses.toml with what
was seen and why. pytest marks a listed test as an expected failure and prints the list at the
end of every run, and CI prints the file before the tests.

## Other targets

| target | what it does |
|---|---|
| `make unit` | runs the unit tests alone |
| `make build` | draws the cells and writes their layout, LEF and schematic into build/ |
| `make extract` | runs `signoff extract signoff/gisel.toml`, which writes build/extracted/CELL.spice |
| `make lib` | characterises every cell at the three corners and writes the Verilog models |
| `make datasheets` | writes build/datasheets/CELL.pdf, one page per cell |
| `make views` | rewrites the committed views in lef/, spice/, verilog/ and lib/ and the track set flow/tracks.tcl from the build. Each written file starts with a line naming the command that wrote it. |
| `make signoff` | runs the whole sign-off, `signoff run signoff/gisel.toml` |
| `make crosscheck` | checks the carry-stage figures of the last sign-off run, the NAND2 energy, the full adder's SUM tables and the carry stage's rising-edge tables against second estimates |
| `make clean` | removes build/ |

To characterise at a corner of your own, give its process, supply in V and temperature in C:

```
.venv/bin/gisel characterise --corner tt,3.3,25 --out mylib
```

This writes mylib/gisel__tt_025C_3v30.lib. Only the corners of the specification run in CI.

`--slews` and `--loads` (in fF per unit of drive) give a grid of your own, for example
`--slews 0.1 0.2 --loads 2.5 5 10` to read every drive at 0.1 ns and 10 fF.

## Continuous integration

CI runs `.ci/run`, which installs what it uses and then calls `make test`.
