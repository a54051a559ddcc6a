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
from gisel.tech import KIT, LAYER, GiselError

CELL = "gisel_carry2_1"
LATCH = ("Q", "QN")
AGGRESSOR = "AGG"
DRAWN = {"met1": LAYER.MET1, "met3": LAYER.MET3}
LABELS = {"met1": LAYER.MET1_LABEL, "met3": LAYER.MET3_LABEL}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
FARADS = re.compile(r"^([0-9.eE+-]+)(f?)$")


@dataclass(frozen=True)
class Wire:
    """A routed wire that the LEF allows over the latch, on `layer` centred at `y`, from `x0` to `x1`, in um."""

    name: str
    layer: str
    y: float
    x0: float
    x1: float


def um(nm: int) -> float:
    return nm / 1000


def latch_shapes(canvas: Canvas) -> list:
    """The met1 shapes of the latch nodes, which must both have some."""
    shapes = [shape for shape in canvas.shapes if shape.layer == "met1" and shape.net in LATCH]
    if {shape.net for shape in shapes} != set(LATCH):
        raise GiselError(f"{canvas.name} draws no met1 for both latch nodes {' and '.join(LATCH)}")
    return shapes


def blocked(canvas: Canvas, layer: str, y: float, width: float, span: tuple[float, float]) -> bool:
    """Whether any drawn shape or LEF keepout on `layer` meets a wire at `y` over `span`."""
    low, high = y - width / 2, y + width / 2
    for shape in canvas.shapes + canvas.keepouts:
        x0, y0, x1, y1 = (um(value) for value in shape.rect)
        if shape.layer == layer and x0 < span[1] and x1 > span[0] and y0 < high and y1 > low:
            return True
    return False


def wires(canvas: Canvas) -> list[Wire]:
    """Every wire on a met1 or met3 track next to the latch that the LEF leaves free over its whole length, each
    over that length and over each half of the cell."""
    shapes = latch_shapes(canvas)
    span = um(min(shape.rect[0] for shape in shapes)), um(max(shape.rect[2] for shape in shapes))
    centre = um(canvas.width_nm) / 2
    latch_y = [um((shape.rect[1] + shape.rect[3]) // 2) for shape in shapes]
    found = []
    for layer in DRAWN:
        tracks = template.TRACKS[layer]
        count = round(template.ROW_HEIGHT / tracks.pitch)
        ys = [round(tracks.offset + index * tracks.pitch, 3) for index in range(count)]
        free = [y for y in ys if not blocked(canvas, layer, y, tracks.width, span)]

        # the nearest free track below and above the latch, and any between
        below = [y for y in free if y < min(latch_y)][-1:]
        above = [y for y in free if y > max(latch_y)][:1]
        inside = [y for y in free if min(latch_y) <= y <= max(latch_y)]
        for y in below + inside + above:
            for part, x0, x1 in (("whole", span[0], span[1]), ("left", span[0], centre), ("right", centre, span[1])):
                found.append(Wire(f"{layer} y {y:g} {part}", layer, y, x0, x1))
    if not found:
        raise GiselError(f"{canvas.name}: no met1 or met3 track near the latch is free")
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
    for shape in latch_shapes(canvas):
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
        half = template.TRACKS[wire.layer].width / 2
        top.shapes(layout.layer(*DRAWN[wire.layer])).insert(db.DBox(wire.x0, wire.y - half, wire.x1, wire.y + half))
        top.shapes(layout.layer(*LABELS[wire.layer])).insert(
            db.DText(AGGRESSOR, db.DTrans(db.DVector((wire.x0 + wire.x1) / 2, wire.y))))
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
    canvas = cells.get(CELL).layout()
    found = wires(canvas)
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
        print(f"{wire.name:24} Q {found['Q'] * 1000:6.1f} aF  QN {found['QN'] * 1000:6.1f} aF")
    chosen = worst(results)
    print(f"worst: {chosen.name}, Q {results[chosen]['Q']:.4f} fF, QN {results[chosen]['QN']:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
