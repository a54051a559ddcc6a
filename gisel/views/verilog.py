"""Verilog model writer"""

import argparse
import re
import sys
from pathlib import Path

from gisel import cells
from gisel import grid as grids
from gisel.cells.plan import CellPlan
from gisel.corners import TYPICAL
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
    return re.sub(r"(?<![A-Za-z0-9_])([01])(?![A-Za-z0-9_])", r"1'b\1", function.replace("!", "~"))


def delays(plan: CellPlan, library: liberty.LibraryView) -> tuple[list[tuple[str, str, float, float]], str]:
    """(related, pin, rise, fall) in ns of every arc at the stated grid point, and a line that names the entry."""
    if plan.name not in library.cells:
        raise GiselError(f"{plan.name} is not in {library.path}; characterise it first (make lib)")
    timings = library.cells[plan.name].timings
    missing = set(plan.timed_outputs) - {timing.pin for timing in timings}
    if missing:
        raise GiselError(f"{library.path}: {plan.name} has no timing for {', '.join(sorted(missing))}")
    i, j = grids.STATED
    found = [(timing.related, timing.pin, timing.tables["cell_rise"].values[i][j],
              timing.tables["cell_fall"].values[i][j]) for timing in timings]
    table = timings[0].tables["cell_rise"]
    source = (f"cell_rise and cell_fall of {library.name} at input slew {liberty.number(table.slews[i])} ns "
              f"and load {liberty.number(table.loads[j])} fF")
    return found, source


def clocked_delays(plan: CellPlan, library: liberty.LibraryView) -> tuple[list[tuple[str, str, float, float]], str]:
    """(clock, pin, rise, fall) in ns of every output of a clocked cell at the stated grid point: the rise from the
    preset arc at the falling clock, the fall from the rising-edge arc, and a line that names the entries."""
    view = library_cell(plan, library)
    clock = plan.clocked.clock
    i, j = grids.STATED
    found = []
    for pin in plan.functions:
        tables = {}
        for timing in view.timings:
            if timing.pin == pin and timing.related == clock:
                tables.update({name: timing.tables[name] for name in ("cell_rise", "cell_fall") if name in timing.tables
                               and timing.timing_type in ("preset", "rising_edge")})
        if set(tables) != {"cell_rise", "cell_fall"}:
            raise GiselError(f"{library.path}: {plan.name} lacks the rising-edge or preset arc of {pin}")
        found.append((clock, pin, liberty.stated(tables["cell_rise"], i, j, str(library.path)),
                      liberty.stated(tables["cell_fall"], i, j, str(library.path))))
    table = tables["cell_fall"]
    source = (f"preset cell_rise and rising_edge cell_fall of {library.name} at input slew "
              f"{liberty.number(table.slews[i])} ns and load {liberty.number(table.loads[j])} fF")
    return found, source


def checks(plan: CellPlan, library: liberty.LibraryView) -> tuple[list[tuple[str, str, str, float]], str]:
    """(check, data edge, pin, limit) in ns of every data pin at the stated point of the constraint tables."""
    view = library_cell(plan, library)
    clock = plan.clocked.clock
    i, j = grids.CONSTRAINT_STATED
    found = []
    table = None
    for port in plan.inputs:
        if port.name == clock:
            continue
        for timing_type, check in (("setup_rising", "$setup"), ("hold_rising", "$hold")):
            constraint = [item for item in view.constraints
                          if item.pin == port.name and item.related == clock and item.timing_type == timing_type]
            if len(constraint) != 1:
                raise GiselError(f"{library.path}: {plan.name} has {len(constraint)} {timing_type} groups on "
                                 f"{port.name}, not one")
            for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                table = constraint[0].tables[name]
                found.append((check, edge, port.name, liberty.stated(table, i, j, str(library.path))))
    source = (f"setup_rising and hold_rising rise_constraint and fall_constraint of {library.name} at {clock} "
              f"slew {liberty.number(table.related_slews[i])} ns and data slew {liberty.number(table.data_slews[j])} ns")
    return found, source


def library_cell(plan: CellPlan, library: liberty.LibraryView) -> liberty.CellView:
    if plan.name not in library.cells:
        raise GiselError(f"{plan.name} is not in {library.path}; characterise it first (make lib)")
    return library.cells[plan.name]


def clocked_body(plan: CellPlan, library: liberty.LibraryView) -> list[str]:
    """Both outputs high while the clock is low, and the next state and its complement taken at the rising clock."""
    clock = plan.clocked.clock
    level = expression(plan.clocked.next_state)
    values = {"IQ": level, "IQN": f"~({level})"}
    lines = [f"    always @(posedge {clock} or negedge {clock})", f"        if ({clock}) begin"]
    lines += [f"            {output} <= {values[variable]};" for output, variable in plan.clocked.outputs.items()]
    lines.append("        end else begin")
    lines += [f"            {output} <= 1'b1;" for output in plan.clocked.outputs]
    lines.append("        end")
    found, source = clocked_delays(plan, library)
    lines += ["", "    specify", f"        // {source}"]
    lines += [f"        ({related} => {pin}) = ({rise:.3f}, {fall:.3f});" for related, pin, rise, fall in found]
    limits, source = checks(plan, library)
    lines.append(f"        // {source}")
    for check, edge, pin, limit in limits:
        if check == "$setup":
            lines.append(f"        $setup({edge} {pin}, posedge {clock}, {limit:.3f});")
        else:
            lines.append(f"        $hold(posedge {clock}, {edge} {pin}, {limit:.3f});")
    lines.append("    endspecify")
    return lines


def model(plan: CellPlan, library: liberty.LibraryView | None) -> str:
    signals = [port for port in plan.ports if port.use not in SUPPLY_USES]
    supplies = [port for port in plan.ports if port.use in SUPPLY_USES]
    lines = [header(), "", "`timescale 1ns / 1ps", "", "`celldefine", f"module {plan.name} ("]
    if plan.clocked:
        if library is None:
            raise GiselError(f"{plan.name} has arcs, so its Verilog needs a Liberty file for its delays")
        registered = set(plan.clocked.outputs)
        lines.append(",\n".join(f"    {port.direction} {'reg ' if port.name in registered else ''}{port.name}"
                                for port in signals))
        if supplies:
            lines += ["`ifdef USE_POWER_PINS", "    , " + ", ".join(f"inout {port.name}" for port in supplies),
                      "`endif"]
        lines.append(");")
        lines += clocked_body(plan, library)
        lines += ["endmodule", "`endcelldefine", ""]
        return "\n".join(lines)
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
    if plan.timed_outputs:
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
