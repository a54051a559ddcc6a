"""Cell datasheets"""

import argparse
import itertools
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db
from matplotlib.axes import Axes
from matplotlib.backends.backend_pdf import FigureCanvasPdf
from matplotlib.collections import LineCollection, PolyCollection
from matplotlib.figure import Figure
from matplotlib.font_manager import FontProperties
from matplotlib.patches import Rectangle
from matplotlib.text import Text
from matplotlib.transforms import Affine2D, Bbox

from gisel import cells
from gisel import grid as grids
from gisel.characterise import clocked
from gisel.corners import SPEC_CORNERS
from gisel.tech import LAYER, PIN_LAYERS, GiselError
from gisel.views import liberty

# layers of the picture, drawn in this order
DRAWN = (("nwell", LAYER.NWELL, "#c8c8c8"), ("diff", LAYER.DIFF, "#2ca02c"), ("tap", LAYER.TAP, "#17becf"),
         ("poly", LAYER.POLY, "#d62728"), ("li1", LAYER.LI1, "#9467bd"), ("met1", LAYER.MET1, "#1f77b4"))
SOURCE = "gisel characterise (ngspice on the netlist of signoff extract)"
A4 = (8.27, 11.69)

# page geometry in figure fractions
Box = tuple[float, float, float, float]
LEFT, RIGHT, TOP, BOTTOM = 0.07, 0.93, 0.97, 0.025
GAP = 0.014
INNER_GAP = 0.006
COLUMN_GAP = 0.03
PICTURE_HEIGHT = 0.30

# table fonts in pt, tried from the largest down, and the row pitch and cell margin as multiples of the font size
TABLE_SIZES = (8, 7, 6)
MINIMUM_SIZE = 6
ROW_PITCH = 1.75
CELL_PAD = 0.5
DIGITS = 3


@dataclass(frozen=True)
class Row:
    """The figures of one arc at one corner, at the stated grid point; an arc whose output only falls has no rise."""

    corner: str
    arc: str
    slew: float
    load: float
    rise: float | None
    fall: float
    rise_transition: float | None
    fall_transition: float
    energy: float


def load_libraries(folder: Path) -> list[liberty.LibraryView]:
    """The Liberty files of the specification's corners, in its order."""
    return [liberty.load(Path(folder) / f"{liberty.library_name(corner)}.lib") for corner in SPEC_CORNERS]


def cell_view(name: str, library: liberty.LibraryView) -> liberty.CellView:
    """The cell in one library, refusing one that is missing or lacks an arc or an input."""
    plan = cells.get(name)
    if name not in library.cells:
        raise GiselError(f"{name} is not in {library.path}; characterise it first (make lib)")
    view = library.cells[name]
    missing = set(plan.timed_outputs) - {timing.pin for timing in view.timings}
    missing |= {port.name for port in plan.inputs} - set(view.capacitance)
    if missing:
        raise GiselError(f"{library.path}: {name} has no figures for {', '.join(sorted(missing))}")
    if view.functions != plan.functions:
        raise GiselError(f"{library.path}: {name} has functions {view.functions}, the plan {plan.functions}")
    if plan.clocked:
        liberty.check_plan(view, plan, f"{library.path} cell {name}")
    return view


@dataclass(frozen=True)
class ConstraintRow:
    """Setup and hold of one data pin against its clock pin at one corner, at the stated point of the constraint
    tables."""

    corner: str
    pin: str
    clock: str
    clock_slew: float
    data_slew: float
    setup_rise: float
    setup_fall: float
    hold_rise: float
    hold_fall: float


def arc_tables(view: liberty.CellView) -> dict[tuple[str, str], dict[str, liberty.Table]]:
    """The tables of each arc, those of a clocked output's rising-edge and preset groups joined."""
    found: dict[tuple[str, str], dict[str, liberty.Table]] = {}
    for timing in view.timings:
        found.setdefault((timing.related, timing.pin), {}).update(timing.tables)
    return found


# the tables of an enable arc, whose output only falls
FALLING_TABLES = ("cell_fall", "fall_transition", "fall_power")


def figures(name: str, libraries: list[liberty.LibraryView]) -> list[Row]:
    """Every arc at every corner, read from the tables at the stated grid point.

    A clocked output's rise is its precharge at the falling clock and its fall the decision at the rising clock; from
    the enable it only falls.
    """
    plan = cells.get(name)
    enable = plan.clocked.enable if plan.clocked else None
    i, j = grids.STATED
    rows = []
    for library in libraries:
        for (related, pin), tables in arc_tables(cell_view(name, library)).items():
            needed = FALLING_TABLES if related == enable else liberty.DELAY_TABLES + liberty.ENERGY_TABLES
            missing = [table for table in needed if table not in tables]
            if missing:
                raise GiselError(f"{library.path}: the arc {related} to {pin} of {name} lacks {', '.join(missing)}")
            entry = {table: liberty.stated(tables[table], i, j, str(library.path)) if table in needed else None
                     for table in liberty.DELAY_TABLES + liberty.ENERGY_TABLES}
            energy = sum(entry[table] for table in liberty.ENERGY_TABLES if entry[table] is not None)
            rows.append(Row(library.name.removeprefix("gisel__"), f"{related} to {pin}",
                            tables["cell_fall"].slews[i], tables["cell_fall"].loads[j], entry["cell_rise"],
                            entry["cell_fall"], entry["rise_transition"], entry["fall_transition"], energy))
    return rows


def constraints(name: str, libraries: list[liberty.LibraryView]) -> list[ConstraintRow]:
    """Setup and hold of every data pin that has them, at every corner, at the stated constraint point."""
    i, j = grids.CONSTRAINT_STATED
    rows = []
    for library in libraries:
        view = cell_view(name, library)
        pins = dict.fromkeys(constraint.pin for constraint in view.constraints)
        for pin in pins:
            found = {constraint.timing_type: constraint.tables for constraint in view.constraints
                     if constraint.pin == pin}
            if set(found) != set(liberty.CONSTRAINT_TYPES):
                raise GiselError(f"{library.path}: {pin} of {name} lacks a setup or a hold")
            clock = next(constraint.related for constraint in view.constraints if constraint.pin == pin)
            setup, hold = found["setup_rising"], found["hold_rising"]
            table = setup["rise_constraint"]
            where = str(library.path)
            rows.append(ConstraintRow(library.name.removeprefix("gisel__"), pin, clock, table.related_slews[i],
                                      table.data_slews[j], liberty.stated(setup["rise_constraint"], i, j, where),
                                      liberty.stated(setup["fall_constraint"], i, j, where),
                                      liberty.stated(hold["rise_constraint"], i, j, where),
                                      liberty.stated(hold["fall_constraint"], i, j, where)))
    return rows


def function_text(plan) -> str:
    """The outputs' functions, and for a clocked cell the ff group that they read."""
    lines = [f"{pin} = {function}" for pin, function in plan.functions.items()]
    if plan.clocked:
        clocked = plan.clocked
        if clocked.enable:
            sampled = (f"IQ and IQN sampled as {clocked.clock} & {clocked.enable} rises ({clocked.clock} rising with "
                       f"{clocked.enable} high,\nor {clocked.enable} rising with {clocked.clock} high):")
        else:
            sampled = f"IQ and IQN sampled at the rising {clocked.clock}:"
        lines += [sampled,
                  f"    IQ = {clocked.next_state}",
                  f"    IQN = !IQ, and IQ = IQN = 1 while {clocked.clear}",
                  f"legal inputs: {plan.legal}" if plan.legal else "every input state is legal"]
    return "\n".join(lines)


def statics(name: str, libraries: list[liberty.LibraryView]) -> list[tuple[str, float, dict[str, float]]]:
    """Leakage in nW and input capacitance in fF at every corner."""
    found = []
    for library in libraries:
        view = cell_view(name, library)
        found.append((library.name.removeprefix("gisel__"), view.leakage, view.capacitance))
    return found


def read_layout(name: str, folder: Path):
    """Polygons in um of the drawn layers, the pin labels and the cell boundary, from the cell's GDS."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise GiselError(f"no GDS {path}; build it first (gisel build)")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GiselError(f"{path}: not readable as GDS ({error})") from error
    top = layout.cell(name)
    if top is None:
        raise GiselError(f"{path} has no cell {name}")

    def shapes(layer):
        return top.begin_shapes_rec(layout.layer(*layer))

    # fill the drawn layers
    polygons = {}
    for label, layer, _ in DRAWN:
        region = klayout.db.Region(shapes(layer)).merged()
        polygons[label] = [[(point.x, point.y) for point in polygon.to_dtype(layout.dbu).each_point_hull()]
                           for polygon in region.each()]

    # read the pin labels, joining those at one point
    points = {}
    for _, label_layer in PIN_LAYERS.values():
        for text in klayout.db.Texts(shapes(label_layer)).each():
            points.setdefault((text.x, text.y), []).append(text.string)
    labels = [(" / ".join(sorted(names)), x * layout.dbu, y * layout.dbu) for (x, y), names in sorted(points.items())]
    boundary = klayout.db.Region(shapes(LAYER.PR_BOUNDARY)).bbox().to_dtype(layout.dbu)
    return polygons, labels, boundary


def significant(value: float) -> str:
    """A figure of the page to three significant digits, keeping trailing zeros so that it reads as three.

    Plain notation is used from 1e-4 up to 1e6 (0.320, 14.9, 1230), exponent notation outside that range.
    """
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise GiselError(f"a figure of the page is {value!r}, not a number")
    if not math.isfinite(value):
        raise GiselError(f"a figure of the page is {value}, not a finite number")
    if value == 0:
        return "0"

    # round first, so that 999.6 takes the exponent of 1000
    mantissa, exponent = f"{value:.{DIGITS - 1}e}".split("e")
    exponent = int(exponent)
    if not -4 <= exponent < 6:
        return f"{mantissa}e{exponent:+03d}"
    return f"{float(f'{mantissa}e{exponent}'):.{max(DIGITS - 1 - exponent, 0)}f}"


def overlap(first: Box, second: Box) -> bool:
    """True when two boxes share some area; boxes that only touch along an edge do not."""
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


def check_blocks(cell: str, boxes: dict[str, Box]) -> None:
    """Refuse a page whose blocks leave the page or overlap, naming the blocks."""
    if not boxes:
        raise GiselError(f"{cell}: the page has no blocks")
    for name, box in boxes.items():
        if len(box) != 4 or not all(math.isfinite(edge) for edge in box) or box[0] > box[2] or box[1] > box[3]:
            raise GiselError(f"{cell}: the {name} block has no valid box {tuple(box)}")
        if box[0] < 0 or box[1] < 0 or box[2] > 1 or box[3] > 1:
            edges = ", ".join(f"{edge:.4f}" for edge in box)
            raise GiselError(f"{cell}: the {name} block lies outside the page ({edges})")
    names = list(boxes)
    clashes = [f"the {first} block overlaps the {second} block" for index, first in enumerate(names)
               for second in names[index + 1:] if overlap(boxes[first], boxes[second])]
    if clashes:
        raise GiselError(f"{cell}: {'; '.join(clashes)}")


class DoesNotFit(GiselError):
    """A block that runs past the margins of the page."""


class Grid:
    """A table drawn on the figure itself: a frame, rules between the cells and one text in each.

    Its artists share one translation at the front of their transform, so that the table moves as one.
    """

    def __init__(self, sheet: "Sheet", header: list[str], body: list[list[str]], size: int):
        self.shift = Affine2D()
        transform = self.shift + sheet.figure.transFigure
        rows = [header] + body
        pad = CELL_PAD * size / 72 / A4[0]
        pitch = ROW_PITCH * size / 72 / A4[1]
        widths = [max(sheet.width(row[column], size) for row in rows) + 2 * pad for column in range(len(header))]
        edges = list(itertools.accumulate(widths, initial=0.0))
        self.width, self.height = edges[-1], pitch * len(rows)

        # shade the header, then draw the frame and the rules
        self.frame = Rectangle((0, 0), self.width, self.height, fill=False, linewidth=0.6, transform=transform)
        rules = [[(x, 0), (x, self.height)] for x in edges[1:-1]]
        rules += [[(0, index * pitch), (self.width, index * pitch)] for index in range(1, len(rows))]
        self.artists = [Rectangle((0, self.height - pitch), self.width, pitch, facecolor="#e4e4e4",
                                  edgecolor="none", transform=transform),
                        LineCollection(rules, colors="black", linewidths=0.6, transform=transform), self.frame]

        # write the cells, left-aligned
        self.cells = []
        for index, row in enumerate(rows):
            middle = self.height - (index + 0.5) * pitch
            self.cells.append([Text(edge + pad, middle, text, fontsize=size, va="center", ha="left",
                                    parse_math=False, transform=transform) for edge, text in zip(edges, row)])
        for artist in self.artists + [text for row in self.cells for text in row]:
            sheet.figure.add_artist(artist)

    def get_window_extent(self, renderer=None) -> Bbox:
        return self.frame.get_window_extent(renderer)

    def get_position(self) -> tuple[float, float]:
        return tuple(self.shift.get_matrix()[:2, 2])

    def set_position(self, position: tuple[float, float]) -> None:
        self.shift.clear().translate(*position)


class Sheet:
    """An A4 page whose blocks are drawn one at a time, each placed from the measured extents of those above."""

    def __init__(self, cell: str, size: int):
        self.cell = cell
        self.size = size
        self.figure = Figure(figsize=A4, dpi=72)
        FigureCanvasPdf(self.figure)

        # Measure with the renderer that savefig uses for the PDF, which matplotlib hands out only through this
        # private call; a fresh renderer for every measurement would also defeat its cache of text metrics.
        self.renderer = self.figure._get_renderer()
        self.blocks: dict[str, list] = {}
        self.placed: dict[str, Box] = {}
        self.widths: dict[tuple[str, int], float] = {}
        self.cursor = TOP

    def extent(self, artists) -> Bbox:
        """The drawn extent of some artists in figure fractions."""
        boxes = []
        for artist in artists:
            if isinstance(artist, Axes):
                boxes.append(artist.get_tightbbox(self.renderer))
            else:
                boxes.append(artist.get_window_extent(self.renderer))
        return Bbox.union(boxes).transformed(self.figure.transFigure.inverted())

    def put(self, artists, left: float, top: float) -> Bbox:
        """Move some artists so that their extent starts at left and top."""
        found = self.extent(artists)
        right, down = left - found.x0, top - found.y1
        for artist in artists:
            if isinstance(artist, Axes):
                artist.set_position(artist.get_position(original=True).translated(right, down))
            else:
                x, y = artist.get_position()
                artist.set_position((x + right, y + down))
        return found.translated(right, down)

    def refuse(self, name: str, edge: str) -> DoesNotFit:
        return DoesNotFit(f"{self.cell}: the {name} block does not fit on the A4 page with {self.size} pt tables "
                          f"({edge})")

    def place(self, name: str, parts: list[list], left: float = LEFT, top: float | None = None) -> Bbox:
        """Stack the parts of one block from top (the cursor by default) down, and refuse a block off the page."""
        top = self.cursor if top is None else top
        found = []
        for part in parts:
            found.append(self.put(part, left, top))
            top = found[-1].y0 - INNER_GAP
        box = Bbox.union(found)
        if box.x1 > RIGHT:
            raise self.refuse(name, f"its right edge at {box.x1:.3f} of the width, past {RIGHT}")
        if box.y0 < BOTTOM:
            raise self.refuse(name, f"its bottom at {box.y0:.3f} of the height, below {BOTTOM}")
        self.blocks[name] = [artist for part in parts for artist in part]
        self.placed[name] = tuple(float(edge) for edge in box.extents)
        self.cursor = min(self.cursor, box.y0 - GAP)
        return box

    def boxes(self) -> dict[str, Box]:
        """The blocks of the page and their boxes in figure fractions, measured afresh."""
        return {name: tuple(float(edge) for edge in self.extent(artists).extents)
                for name, artists in self.blocks.items()}

    def text(self, text: str, fontsize: float, **style):
        return self.figure.text(LEFT, 0.5, text, fontsize=fontsize, va="top", ha="left", **style)

    def heading(self, text: str):
        return self.text(text, 10 if self.size >= 8 else 9, weight="bold")

    def width(self, text: str, size: int) -> float:
        """The width of a line of text in figure fractions, as the PDF renderer sets it."""
        if (text, size) not in self.widths:
            width, _, _ = self.renderer.get_text_width_height_descent(text, FontProperties(size=size), ismath=False)
            self.widths[text, size] = width / self.figure.dpi / A4[0]
        return self.widths[text, size]

    def table(self, header: list[str], body: list[list[str]]) -> Grid:
        return Grid(self, header, body, self.size)

    def picture(self, layout, width: float):
        """The layout in an axes of the given width and the height that its aspect needs, up to a limit."""
        axes = self.figure.add_axes((LEFT, 0.5, width, width))
        draw_layout(axes, *layout)
        (x0, x1), (y0, y1) = axes.get_xlim(), axes.get_ylim()
        height = min(width * A4[0] / A4[1] * (y1 - y0) / (x1 - x0), PICTURE_HEIGHT)
        axes.set_position((LEFT, 0.5, width, height))
        return axes


def draw_layout(axes, polygons, labels, boundary) -> None:
    for label, _, colour in DRAWN:
        axes.add_collection(PolyCollection(polygons[label], facecolors=colour, edgecolors=colour, alpha=0.45,
                                           linewidths=0.5, label=label))
    axes.add_patch(Rectangle((boundary.left, boundary.bottom), boundary.width(), boundary.height(), fill=False,
                             linestyle="--", linewidth=0.8, edgecolor="black", label="boundary"))

    # mark the pin labels, staggering neighbours in a row above and below their points
    for text, x, y in labels:
        rank = sum(1 for _, other_x, other_y in labels if other_y == y and other_x < x)
        axes.plot([x], [y], marker="o", markersize=2.5, color="black")
        axes.annotate(text, (x, y), xytext=(0, 7 if rank % 2 else -7), textcoords="offset points", ha="center",
                      va="center", fontsize=7, weight="bold",
                      bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)

    # leave the shapes out of the measured extent: they are clipped to the axes, and measuring them is slow
    for artist in axes.collections + axes.patches + axes.lines:
        artist.set_in_layout(False)


def place_title(sheet: Sheet, plan) -> None:
    height = plan.height
    dimensions = (f"{significant(plan.width)} × {significant(height)} µm, "
                  f"area {significant(plan.width * height)} µm²")
    sheet.place("title", [[sheet.text(plan.name, 18, weight="bold")], [sheet.text(plan.about, 11)],
                          [sheet.text(dimensions, 10)]])


def place_footer(sheet: Sheet, name: str, libraries: list[liberty.LibraryView], gds: Path) -> None:
    lines = [f"Figures from {SOURCE}, libraries:"]
    lines += [f"    {library.name}  {library.path}" for library in libraries]
    lines.append(f"Layout from {Path(gds) / f'{name}.gds'}")
    sheet.place("footer", [[sheet.text("\n".join(lines), max(sheet.size - 1, MINIMUM_SIZE), linespacing=1.4)]])


def place_pins(sheet: Sheet, plan, left: float, top: float) -> Bbox:
    body = [[port.name, port.direction, port.use] for port in plan.ports]
    return sheet.place("pins", [[sheet.heading("Pins")], [sheet.table(["pin", "direction", "use"], body)]], left,
                       top)


def place_function(sheet: Sheet, text: str, left: float, top: float) -> Bbox:
    body = sheet.text(text, sheet.size + 1, linespacing=1.4)
    return sheet.place("function", [[sheet.heading("Function")], [body]], left, top)


def delay_table(rows: list[Row]) -> tuple[list[str], list[list[str]]]:
    header = ["corner", "arc", "slew (ns)", "load (fF)", "rise (ns)", "fall (ns)", "rise tran. (ns)",
              "fall tran. (ns)", "energy (pJ)"]
    body = [[row.corner, row.arc] + ["none" if value is None else significant(value) for value in (
        row.slew, row.load, row.rise, row.fall, row.rise_transition, row.fall_transition, row.energy)]
            for row in rows]
    return header, body


def clocked_page(sheet: Sheet, name: str, libraries: list[liberty.LibraryView], gds: Path, layout) -> None:
    """Lay out the one page of a clocked cell: its ff function, clock-to-output figures, setup and hold."""
    plan = cells.get(name)
    rows = figures(name, libraries)
    limits = constraints(name, libraries)
    found = statics(name, libraries)
    clock = plan.clocked.clock
    place_title(sheet, plan)

    # layout picture and function on the left, pins on the right
    top = sheet.cursor
    picture = sheet.place("layout", [[sheet.picture(layout, 0.45)]], LEFT, top)
    function = place_function(sheet, function_text(plan), LEFT, picture.y0 - GAP)
    place_pins(sheet, plan, max(0.70, picture.x1 + COLUMN_GAP, function.x1 + COLUMN_GAP), top)

    # clock pins to output
    enable = plan.clocked.enable
    header, body = delay_table(rows)
    note = f"rise at the falling {clock} (precharge), fall at the rising {clock}"
    heading = f"{clock} to output at grid point {grids.STATED} of the tables"
    if enable:
        note = (f"rise at the falling {clock} (precharge), fall at the rising {clock} with {enable} high or at the "
                f"rising {enable} with {clock} high")
        heading = f"{clock} and {enable} to output at grid point {grids.STATED} of the tables"
    sheet.place("delay", [[sheet.heading(heading)], [sheet.text(note, sheet.size + 1)],
                          [sheet.table(header, body)]])

    # setup and hold of the true pins, whose complements take the opposite edge
    true_pins = [pin for pin, _ in clocked.pairs(plan)]
    header = ["corner", "pin", "clock pin", "clock slew (ns)", "data slew (ns)", "setup rise (ns)", "setup fall (ns)",
              "hold rise (ns)", "hold fall (ns)"]
    body = [[row.corner, row.pin, row.clock] + [significant(value) for value in (
        row.clock_slew, row.data_slew, row.setup_rise, row.setup_fall, row.hold_rise, row.hold_fall)]
            for row in limits if row.pin in true_pins]
    title = f"Setup and hold against the rising clock pin at grid point {grids.CONSTRAINT_STATED}"
    sheet.place("constraints", [[sheet.heading(title)], [sheet.text("a complement pin takes the opposite edge",
                                                                    sheet.size + 1)], [sheet.table(header, body)]])

    # leakage and input capacitance
    inputs = [port.name for port in plan.inputs]
    header = ["corner", "leakage (nW)"] + [f"C({pin})" for pin in inputs]
    body = [[corner, significant(leakage)] + [significant(capacitance[pin]) for pin in inputs]
            for corner, leakage, capacitance in found]
    sheet.place("leakage", [[sheet.heading("Leakage and input capacitance (fF)")], [sheet.table(header, body)]])
    place_footer(sheet, name, libraries, gds)


def combinational_page(sheet: Sheet, name: str, libraries: list[liberty.LibraryView], gds: Path, layout) -> None:
    """Lay out the one page of a cell without a clock: layout, pins, functions, arcs and statics."""
    plan = cells.get(name)
    rows = figures(name, libraries)
    found = statics(name, libraries)
    place_title(sheet, plan)

    # layout picture on the left, pins and functions on the right
    top = sheet.cursor
    picture = sheet.place("layout", [[sheet.picture(layout, 0.40)]], LEFT, top)
    pins = place_pins(sheet, plan, max(0.64, picture.x1 + COLUMN_GAP), top)
    functions = "\n".join(f"{pin} = {function}" for pin, function in plan.functions.items())
    place_function(sheet, functions or "none: the cell has no outputs", pins.x0, pins.y0 - GAP)

    # timing and energy
    if rows:
        header, body = delay_table(rows)
        title = f"Delay, transition and energy at grid point {grids.STATED} of the tables"
        sheet.place("delay", [[sheet.heading(title)], [sheet.table(header, body)]])
    else:
        sheet.place("delay", [[sheet.heading("Timing")],
                              [sheet.text("none: the cell has no inputs and no timing arcs", sheet.size + 1)]])

    # leakage and input capacitance
    inputs = [port.name for port in plan.inputs]
    header = ["corner", "leakage (nW)"] + [f"C({pin}) (fF)" for pin in inputs]
    body = [[corner, significant(leakage)] + [significant(capacitance[pin]) for pin in inputs]
            for corner, leakage, capacitance in found]
    title = "Leakage and input capacitance" if inputs else "Leakage (no inputs)"
    sheet.place("leakage", [[sheet.heading(title)], [sheet.table(header, body)]])
    place_footer(sheet, name, libraries, gds)


def lay_out(name: str, libraries: list[liberty.LibraryView], gds: Path) -> Sheet:
    """Lay out the one page of a cell's datasheet with the largest table font at which every block fits."""
    plan = cells.get(name)
    layout = read_layout(name, gds)
    draw = clocked_page if plan.clocked else combinational_page

    def at(size: int) -> Sheet:
        sheet = Sheet(name, size)
        draw(sheet, name, libraries, gds, layout)
        check_blocks(name, sheet.placed)
        return sheet

    # take the largest table font that fits, refusing the page if the smallest does not
    for size in TABLE_SIZES[:-1]:
        try:
            return at(size)
        except DoesNotFit:
            pass
    return at(TABLE_SIZES[-1])


def page(name: str, libraries: list[liberty.LibraryView], gds: Path) -> Figure:
    """The one page of a cell's datasheet."""
    return lay_out(name, libraries, gds).figure


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gisel datasheet", description="write a one-page datasheet of each cell")
    parser.add_argument("--cells", nargs="*", default=list(cells.CELLS), help="cells to write (default: all)")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files (default: build/lib)")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts (default: build/gds)")
    parser.add_argument("--out", default="build/datasheets", help="folder to write into (default: build/datasheets)")
    args = parser.parse_args(argv)

    # lay out every page before the first is written
    try:
        libraries = load_libraries(Path(args.lib))
        sheets = {name: lay_out(name, libraries, Path(args.gds)) for name in args.cells}
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, sheet in sheets.items():
        path = out / f"{name}.pdf"
        sheet.figure.savefig(path, metadata={"CreationDate": None})
        print(f"wrote {path} ({sheet.size} pt tables)", flush=True)
    return 0
