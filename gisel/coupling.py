"""Wire coupling onto the carry stage's latch"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from gisel import cells, template
from gisel.cells.plan import Canvas
from gisel.device import snap, um
from gisel.tech import KIT, LAYER, GiselError, rule

CELL = "gisel_carry2_1"
LATCH = ("Q", "QN")
AGGRESSOR = "AGG"
DRAWN = {"met1": LAYER.MET1, "met2": LAYER.MET2, "met3": LAYER.MET3}
LABELS = {"met1": LAYER.MET1_LABEL, "met2": LAYER.MET2_LABEL, "met3": LAYER.MET3_LABEL}
SPACING = {"met1": "m1.2", "met2": "m2.2", "met3": "m3.2"}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
FARADS = re.compile(r"^([0-9.eE+-]+)(f?)$")

# tracks and stretches within this many um of the latch wires count as beside them; this reaches past the
# LEF's keepouts, which end a site or a track beyond the latch wires, to the first free track on every side
NEAR = 1.0


@dataclass(frozen=True)
class Wire:
    """A routed wire that the LEF allows next to the latch, on `layer` along its track at `track` um (y of a
    horizontal layer, x of a vertical one), from `low` to `high` um."""

    layer: str
    track: float
    low: float
    high: float

    @property
    def horizontal(self) -> bool:
        return template.TRACKS[self.layer].direction == "HORIZONTAL"

    @property
    def name(self) -> str:
        across, along = ("y", "x") if self.horizontal else ("x", "y")
        return f"{self.layer} at {across} = {self.track:g} um from {along} = {self.low:g} to {self.high:g} um"

    def box(self) -> tuple[float, float, float, float]:
        half = template.TRACKS[self.layer].width / 2
        if self.horizontal:
            return (self.low, self.track - half, self.high, self.track + half)
        return (self.track - half, self.low, self.track + half, self.high)


def latch_shapes(canvas: Canvas) -> list:
    """The met1 and met2 shapes of the latch nodes, which must both have met1."""
    shapes = [shape for shape in canvas.shapes if shape.layer in ("met1", "met2") and shape.net in LATCH]
    if {shape.net for shape in shapes if shape.layer == "met1"} != set(LATCH):
        raise GiselError(f"{canvas.name} draws no met1 for both latch nodes {' and '.join(LATCH)}")
    return shapes


def free_runs(obstacles: list[tuple[int, int, int, int]], horizontal: bool, track: int, half: int, space: int,
              low: int, high: int) -> list[tuple[int, int]]:
    """Stretches from `low` to `high` nm along a track at `track` where a wire `2 half` wide keeps `space` from
    every obstacle."""
    cuts = []
    for x0, y0, x1, y1 in obstacles:
        start, stop, bottom, top = (x0, x1, y0, y1) if horizontal else (y0, y1, x0, x1)
        if bottom < track + half + space and top > track - half - space:
            cuts.append((start - space, stop + space))
    runs, start = [], low
    for cut_low, cut_high in sorted(cuts):
        if cut_low >= high:
            break
        if cut_low > start:
            runs.append((start, cut_low))
        start = max(start, cut_high)
    if start < high:
        runs.append((start, high))
    return runs


def half_turn_centre(shapes: list) -> tuple[int, int]:
    """Where the two latch wires are images of each other under a half turn: the middle of their met2 crossing,
    or of all their shapes where they do not cross."""
    crossing = [shape.rect for shape in shapes if shape.layer == "met2"] or [shape.rect for shape in shapes]
    x0, y0 = min(rect[0] for rect in crossing), min(rect[1] for rect in crossing)
    x1, y1 = max(rect[2] for rect in crossing), max(rect[3] for rect in crossing)
    return (x0 + x1) // 2, (y0 + y1) // 2


def pieces(run: tuple[int, int], span: tuple[int, int], split: int) -> list[tuple[int, int]]:
    """A free stretch of a track whole, on each side of `split`, and over `span` only."""
    low, high = run
    found = [run]
    if low < split < high:
        found += [(low, split), (split, high)]
    clipped = (max(low, span[0]), min(high, span[1]))
    if clipped[0] < clipped[1]:
        found.append(clipped)
    return list(dict.fromkeys(found))


def wires(canvas: Canvas, height: float) -> list[Wire]:
    """Every wire that the LEF leaves free next to the latch of a cell `height` um high, in every row.

    A track counts when it lies within NEAR of the latch wires, and so does the nearest free track beyond them on
    either side. Each free stretch of it that reaches within NEAR of the latch wires is drawn whole, on each side
    of the crossing's centre, and over the latch wires only.
    """
    shapes = latch_shapes(canvas)
    span = {"x": (min(s.rect[0] for s in shapes), max(s.rect[2] for s in shapes)),
            "y": (min(s.rect[1] for s in shapes), max(s.rect[3] for s in shapes))}
    centre = dict(zip("xy", half_turn_centre(shapes)))
    extent = {"x": canvas.width_nm, "y": snap(height)}
    near = snap(NEAR)
    found = []
    for layer in DRAWN:
        tracks = template.TRACKS[layer]
        horizontal = tracks.direction == "HORIZONTAL"
        across, along = ("y", "x") if horizontal else ("x", "y")
        obstacles = [shape.rect for shape in canvas.shapes + canvas.keepouts if shape.layer == layer]
        half, space = snap(tracks.width) // 2, rule(SPACING[layer])

        # free stretches of each track in the cell that reach near the latch wires
        open_runs = {}
        for track in range(snap(tracks.offset), extent[across], snap(tracks.pitch)):
            runs = free_runs(obstacles, horizontal, track, half, space, 0, extent[along])
            runs = [(a, b) for a, b in runs if a < span[along][1] + near and b > span[along][0] - near]
            if runs:
                open_runs[track] = runs

        # tracks near the latch wires, and the nearest free one beyond them on either side
        low, high = span[across][0] - near, span[across][1] + near
        chosen = [t for t in open_runs if t < low][-1:] + [t for t in open_runs if low <= t <= high]
        chosen += [t for t in open_runs if t > high][:1]
        for track in chosen:
            for run in open_runs[track]:
                found += [Wire(layer, um(track), um(a), um(b)) for a, b in pieces(run, span[along], centre[along])]
    if not found:
        raise GiselError(f"{canvas.name}: no met1, met2 or met3 track near the latch is free")
    return found


def write_gds(canvas: Canvas, found: list[Wire], path: Path) -> list[str]:
    """One top cell for each wire, holding the flattened cell, its latch labels and the wire labelled AGG."""
    import klayout.db as db

    cell_gds = path.with_name(f"{canvas.name}.gds")
    canvas.component.write_gds(cell_gds, with_metadata=False)
    layout = db.Layout()
    layout.read(str(cell_gds))
    cell = layout.cell(canvas.name)

    # each latch node is labelled at the centre of its first met1 shape
    labels = {}
    for shape in (shape for shape in latch_shapes(canvas) if shape.layer == "met1"):
        x0, y0, x1, y1 = shape.rect
        labels.setdefault(shape.net, db.DVector(um(x0 + x1) / 2, um(y0 + y1) / 2))
    names = []
    for index, wire in enumerate(found):
        name = f"coupling_{index}"
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        top.flatten(False)

        for net, place in labels.items():
            top.shapes(layout.layer(*LAYER.MET1_LABEL)).insert(db.DText(net, db.DTrans(place)))

        # the wire, at its track's width
        x0, y0, x1, y1 = wire.box()
        top.shapes(layout.layer(*DRAWN[wire.layer])).insert(db.DBox(x0, y0, x1, y1))
        top.shapes(layout.layer(*LABELS[wire.layer])).insert(
            db.DText(AGGRESSOR, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))
        names.append(name)
    layout.write(str(path))
    return names


def couplings(text: str, source: str) -> dict[str, float]:
    """Capacitance in fF from the wire to each latch node in Magic's netlist, which must hold the wire's net."""
    found = {net: 0.0 for net in LATCH}
    seen = False
    for line in text.splitlines():
        if not line.upper().startswith("C"):
            continue

        # Magic marks a net with no path to a supply by a comment after the value
        match = CAPACITOR.match(line.split(" $ ")[0])
        value = FARADS.match(match.group(3)) if match else None
        if not value:
            raise GiselError(f"{source}: cannot read the capacitor '{line.strip()}'")
        ends = {match.group(1), match.group(2)}
        if AGGRESSOR in ends:
            seen = True
            other = (ends - {AGGRESSOR}).pop() if len(ends) == 2 else None
            if other in found:
                found[other] += float(value.group(1)) * (1.0 if value.group(2) else 1e15)
    if not seen:
        raise GiselError(f"{source}: the wire {AGGRESSOR} has no capacitor, so it was not extracted")
    return found


def extract(gds: Path, names: list[str], folder: Path) -> dict[str, dict[str, float]]:
    """Extract each top cell with Magic and the kit's rules, with every coupling capacitor kept."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GiselError("PDK_ROOT is not set, so Magic's rules for the kit cannot be found")
    rcfile = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rcfile.is_file():
        raise GiselError(f"no Magic start-up file {rcfile}")
    lines = [f"gds read {gds.resolve()}"]
    for name in names:
        lines += [f"load {name}", "select top cell", f"extract path ext_{name}", "extract all", "ext2spice lvs",
                  "ext2spice cthresh 0", f"ext2spice -p ext_{name} -o {name}.spice"]
    (folder / "extract.tcl").write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise GiselError(f"Magic failed with status {done.returncode}; see {folder / 'magic.log'}")
    found = {}
    for name in names:
        netlist = folder / f"{name}.spice"
        if not netlist.is_file():
            raise GiselError(f"Magic wrote no {netlist}; see {folder / 'magic.log'}")
        found[name] = couplings(netlist.read_text(), str(netlist))
    return found


def worst(results: dict[Wire, dict[str, float]]) -> Wire:
    """The wire whose coupling differs most between the latch nodes, and of equal ones the larger in all."""
    if not results:
        raise GiselError("no wire was extracted")
    return max(results, key=lambda wire: (round(abs(results[wire]["Q"] - results[wire]["QN"]), 6),
                                          results[wire]["Q"] + results[wire]["QN"]))


def study(folder: Path) -> dict[Wire, dict[str, float]]:
    plan = cells.get(CELL)
    print(f"drawing {CELL}, {plan.rows} rows high")
    canvas = plan.layout()
    found = wires(canvas, plan.height)
    print(f"extracting {len(found)} wires with Magic in {folder}")
    names = write_gds(canvas, found, folder / "coupling.gds")
    extracted = extract(folder / "coupling.gds", names, folder)
    return {wire: extracted[name] for wire, name in zip(found, names)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gisel.coupling",
                                     description="extract the coupling of routed wires onto the latch of "
                                                 f"{CELL} with Magic")
    parser.add_argument("--work", help="folder for the extraction (default: a temporary one)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.work or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        results = study(folder)
    for wire, found in results.items():
        print(f"{wire.name:48} Q {found['Q'] * 1000:6.1f} aF  QN {found['QN'] * 1000:6.1f} aF")
    chosen = worst(results)
    print(f"worst: {chosen.name}, Q {results[chosen]['Q']:.4f} fF, QN {results[chosen]['QN']:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
