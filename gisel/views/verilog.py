"""Verilog model writer"""

import argparse
import sys
from pathlib import Path

from gisel import cells
from gisel.cells.plan import CellPlan
from gisel.characterise import grid as grids
from gisel.characterise.corners import TYPICAL
from gisel.tech import GiselError
from gisel import views
from gisel.views import liberty

SUPPLY_USES = ("power", "ground")
GENERATOR = "gisel verilog (make lib)"


def header() -> str:
    return views.header("//", GENERATOR)


def expression(function: str) -> str:
    """Turn a Liberty function (!, &, |, ^) into a Verilog expression."""
    allowed = set("!&|^() _") | set("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789")
    if not set(function) <= allowed:
        raise GiselError(f"function '{function}' holds characters that gisel cannot write")
    return function.replace("!", "~")


def delays(plan: CellPlan, library: liberty.LibraryView) -> tuple[list[tuple[str, str, float, float]], str]:
    """(related, pin, rise, fall) in ns of every arc at the stated grid point, and a line that names the entry."""
    if plan.name not in library.cells:
        raise GiselError(f"{plan.name} is not in {library.path}; characterise it first (make lib)")
    timings = library.cells[plan.name].timings
    missing = set(plan.functions) - {timing.pin for timing in timings}
    if missing:
        raise GiselError(f"{library.path}: {plan.name} has no timing for {', '.join(sorted(missing))}")
    i, j = grids.STATED
    found = [(timing.related, timing.pin, timing.tables["cell_rise"].values[i][j],
              timing.tables["cell_fall"].values[i][j]) for timing in timings]
    table = timings[0].tables["cell_rise"]
    source = (f"cell_rise and cell_fall of {library.name} at input slew {liberty.number(table.slews[i])} ns "
              f"and load {liberty.number(table.loads[j])} fF")
    return found, source


def model(plan: CellPlan, library: liberty.LibraryView | None) -> str:
    signals = [port for port in plan.ports if port.use not in SUPPLY_USES]
    supplies = [port for port in plan.ports if port.use in SUPPLY_USES]
    lines = [header(), "", "`timescale 1ns / 1ps", "", "`celldefine", f"module {plan.name} ("]
    if signals:
        lines.append(",\n".join(f"    {port.direction} {port.name}" for port in signals))
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        prefix = "    , " if signals else "    "
        lines.append(prefix + ", ".join(f"inout {port.name}" for port in supplies))
        lines.append("`endif")
    lines.append(");")
    for output, function in plan.functions.items():
        lines.append(f"    assign {output} = {expression(function)};")
    if plan.functions:
        if library is None:
            raise GiselError(f"{plan.name} has arcs, so its Verilog needs a Liberty file for its delays")
        found, source = delays(plan, library)
        lines += ["", "    specify", f"        // {source}"]
        lines += [f"        ({related} => {pin}) = ({rise:.3f}, {fall:.3f});" for related, pin, rise, fall in found]
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gisel verilog",
                                     description="write Verilog models with delays from a Liberty file")
    parser.add_argument("--liberty", default=f"build/lib/{liberty.library_name(TYPICAL)}.lib",
                        help="Liberty file of the delays (default: the typical corner in build/lib)")
    parser.add_argument("--cells", nargs="*", default=list(cells.CELLS), help="cells to write (default: all)")
    parser.add_argument("--out", default="build/verilog", help="folder to write into (default: build/verilog)")
    args = parser.parse_args(argv)
    try:
        library = liberty.load(Path(args.liberty))
        texts = {name: model(cells.get(name), library) for name in args.cells}
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
        print(f"wrote {out / name}.v", flush=True)
    return 0
