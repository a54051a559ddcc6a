"""Cell datasheets"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db
from matplotlib.backends.backend_pdf import FigureCanvasPdf
from matplotlib.collections import PolyCollection
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

from gisel import cells, template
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


@dataclass(frozen=True)
class Row:
    """The figures of one arc at one corner, at the stated grid point."""

    corner: str
    arc: str
    slew: float
    load: float
    rise: float
    fall: float
    rise_transition: float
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
    return view


@dataclass(frozen=True)
class ConstraintRow:
    """Setup and hold of one data pin at one corner, at the stated point of the constraint tables."""

    corner: str
    pin: str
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


def figures(name: str, libraries: list[liberty.LibraryView]) -> list[Row]:
    """Every arc at every corner, read from the tables at the stated grid point.

    A clocked output's rise is its precharge at the falling clock and its fall the decision at the rising clock.
    """
    i, j = grids.STATED
    rows = []
    for library in libraries:
        for (related, pin), tables in arc_tables(cell_view(name, library)).items():
            missing = [table for table in liberty.DELAY_TABLES + liberty.ENERGY_TABLES if table not in tables]
            if missing:
                raise GiselError(f"{library.path}: the arc {related} to {pin} of {name} lacks {', '.join(missing)}")
            entry = {table: liberty.stated(tables[table], i, j, str(library.path))
                     for table in liberty.DELAY_TABLES + liberty.ENERGY_TABLES}
            rows.append(Row(library.name.removeprefix("gisel__"), f"{related} to {pin}",
                            tables["cell_rise"].slews[i], tables["cell_rise"].loads[j], entry["cell_rise"],
                            entry["cell_fall"], entry["rise_transition"], entry["fall_transition"],
                            entry["rise_power"] + entry["fall_power"]))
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
            setup, hold = found["setup_rising"], found["hold_rising"]
            table = setup["rise_constraint"]
            where = str(library.path)
            rows.append(ConstraintRow(library.name.removeprefix("gisel__"), pin, table.related_slews[i],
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
        lines += [f"IQ and IQN sampled at the rising {clocked.clock}:",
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


def draw_table(figure: Figure, box: tuple[float, float, float, float], title: str, header: list[str],
               body: list[list[str]], fontsize: int = 8, stretch: float = 1.3) -> None:
    axes = figure.add_axes(box)
    axes.axis("off")
    axes.set_title(title, loc="left", fontsize=10 if fontsize >= 8 else 9, weight="bold")
    table = axes.table(cellText=body, colLabels=header, loc="upper left", cellLoc="left")
    table.auto_set_font_size(False)
    table.set_fontsize(fontsize)
    table.auto_set_column_width(range(len(header)))
    table.scale(1, stretch)


def titled_page(plan) -> Figure:
    """An A4 page with the cell's name, description and size at the top."""
    number = liberty.number
    figure = Figure(figsize=A4)
    FigureCanvasPdf(figure)
    height = template.ROW_HEIGHT
    figure.text(0.07, 0.955, plan.name, fontsize=18, weight="bold")
    figure.text(0.07, 0.935, plan.about, fontsize=11)
    figure.text(0.07, 0.915, f"{number(plan.width)} × {number(height)} µm, area {number(plan.width * height)} µm²",
                fontsize=10)
    return figure


def clocked_page(name: str, libraries: list[liberty.LibraryView], gds: Path) -> Figure:
    """Lay out the one page of a clocked cell: its ff function, clock-to-output figures, setup and hold."""
    plan = cells.get(name)
    rows = figures(name, libraries)
    limits = constraints(name, libraries)
    found = statics(name, libraries)
    layout = read_layout(name, gds)
    number = liberty.number
    figure = titled_page(plan)

    # layout picture, pins and function
    draw_layout(figure.add_axes((0.09, 0.77, 0.45, 0.12)), *layout)
    draw_table(figure, (0.70, 0.62, 0.24, 0.27), "Pins", ["pin", "direction", "use"],
               [[port.name, port.direction, port.use] for port in plan.ports], fontsize=7, stretch=1.0)
    figure.text(0.07, 0.725, "Function", fontsize=10, weight="bold")
    figure.text(0.07, 0.71, function_text(plan), fontsize=8, va="top", linespacing=1.4)

    # clock to output
    i, j = grids.STATED
    title = (f"{plan.clocked.clock} to output at grid point {grids.STATED} of the tables: rise at the falling "
             f"{plan.clocked.clock} (precharge), fall at the rising {plan.clocked.clock}")
    header = ["corner", "arc", "slew (ns)", "load (fF)", "rise (ns)", "fall (ns)", "rise tran. (ns)",
              "fall tran. (ns)", "energy (pJ)"]
    body = [[row.corner, row.arc, number(row.slew), number(row.load), number(row.rise), number(row.fall),
             number(row.rise_transition), number(row.fall_transition), number(row.energy)] for row in rows]
    draw_table(figure, (0.07, 0.50, 0.86, 0.08), title, header, body, fontsize=7, stretch=1.1)

    # setup and hold of the true pins, whose complements take the opposite edge
    true_pins = [pin for pin, _ in clocked.pairs(plan)]
    title = (f"Setup and hold against the rising {plan.clocked.clock} at grid point {grids.CONSTRAINT_STATED}; "
             "a complement pin takes the opposite edge")
    header = ["corner", "pin", f"{plan.clocked.clock} slew (ns)", "data slew (ns)", "setup rise (ns)",
              "setup fall (ns)", "hold rise (ns)", "hold fall (ns)"]
    body = [[row.corner, row.pin, number(row.clock_slew), number(row.data_slew), number(row.setup_rise),
             number(row.setup_fall), number(row.hold_rise), number(row.hold_fall)]
            for row in limits if row.pin in true_pins]
    draw_table(figure, (0.07, 0.15, 0.86, 0.28), title, header, body, fontsize=7, stretch=1.0)

    # leakage and input capacitance
    inputs = [port.name for port in plan.inputs]
    header = ["corner", "leakage (nW)"] + [f"C({pin})" for pin in inputs]
    body = [[corner, number(leakage)] + [f"{capacitance[pin]:.2f}" for pin in inputs]
            for corner, leakage, capacitance in found]
    draw_table(figure, (0.07, 0.07, 0.86, 0.05), "Leakage and input capacitance (fF)", header, body, fontsize=6,
               stretch=1.1)

    # footer
    lines = [f"Figures from {SOURCE}, libraries:"]
    lines += [f"    {library.name}  {library.path}" for library in libraries]
    lines.append(f"Layout from {Path(gds) / f'{name}.gds'}")
    figure.text(0.07, 0.005, "\n".join(lines), fontsize=6, va="bottom", linespacing=1.4)
    return figure


def page(name: str, libraries: list[liberty.LibraryView], gds: Path) -> Figure:
    """Lay out the one page of a cell's datasheet."""
    plan = cells.get(name)
    if plan.clocked:
        return clocked_page(name, libraries, gds)
    rows = figures(name, libraries)
    found = statics(name, libraries)
    layout = read_layout(name, gds)
    number = liberty.number
    figure = titled_page(plan)

    # layout picture
    draw_layout(figure.add_axes((0.09, 0.5, 0.4, 0.39)), *layout)

    # pins and functions
    draw_table(figure, (0.64, 0.74, 0.3, 0.15), "Pins", ["pin", "direction", "use"],
               [[port.name, port.direction, port.use] for port in plan.ports])
    functions = "\n".join(f"{pin} = {function}" for pin, function in plan.functions.items())
    figure.text(0.64, 0.66, "Function", fontsize=10, weight="bold")
    figure.text(0.64, 0.645, functions or "none: the cell has no outputs", fontsize=9, va="top")

    # timing and energy
    i, j = grids.STATED
    if rows:
        title = f"Delay, transition and energy at grid point {grids.STATED} of the tables"
        header = ["corner", "arc", "slew (ns)", "load (fF)", "rise (ns)", "fall (ns)", "rise tran. (ns)",
                  "fall tran. (ns)", "energy (pJ)"]
        body = [[row.corner, row.arc, number(row.slew), number(row.load), number(row.rise), number(row.fall),
                 number(row.rise_transition), number(row.fall_transition), number(row.energy)] for row in rows]
        draw_table(figure, (0.07, 0.27, 0.86, 0.15), title, header, body)
    else:
        figure.text(0.07, 0.41, "Timing", fontsize=10, weight="bold")
        figure.text(0.07, 0.39, "none: the cell has no inputs and no timing arcs", fontsize=9)

    # leakage and input capacitance
    inputs = [port.name for port in plan.inputs]
    header = ["corner", "leakage (nW)"] + [f"C({pin}) (fF)" for pin in inputs]
    body = [[corner, number(leakage)] + [number(capacitance[pin]) for pin in inputs]
            for corner, leakage, capacitance in found]
    draw_table(figure, (0.07, 0.12, 0.86, 0.12), "Leakage and input capacitance" if inputs else "Leakage (no inputs)",
               header, body)

    # footer
    lines = [f"Figures from {SOURCE}, libraries:"]
    lines += [f"    {library.name}  {library.path}" for library in libraries]
    lines.append(f"Layout from {Path(gds) / f'{name}.gds'}")
    figure.text(0.07, 0.02, "\n".join(lines), fontsize=7, va="bottom", linespacing=1.5)
    return figure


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
        pages = {name: page(name, libraries, Path(args.gds)) for name in args.cells}
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in pages.items():
        path = out / f"{name}.pdf"
        figure.savefig(path, metadata={"CreationDate": None})
        print(f"wrote {path}", flush=True)
    return 0
