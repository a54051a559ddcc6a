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

# the model's own state: set once a clock-high phase has decided, cleared when the clock falls
DECIDED = "decided"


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


def clocked_delays(plan: CellPlan, library: liberty.LibraryView
                   ) -> tuple[list[tuple[str, str, float | None, float]], str]:
    """(clock pin, pin, rise, fall) in ns of every output of a clocked cell at the stated grid point, and a line that
    names the entries: from the clock, the rise from the preset arc at the falling clock and the fall from the
    rising-edge arc; from the enable, the fall from its rising-edge arc and no rise."""
    view = library_cell(plan, library)
    i, j = grids.STATED
    found = []
    for related in liberty.plan_clocks(plan):
        names = {"cell_rise", "cell_fall"} if related == plan.clocked.clock else {"cell_fall"}
        for pin in plan.functions:
            tables = {}
            for timing in view.timings:
                if timing.pin == pin and timing.related == related:
                    tables.update({name: timing.tables[name] for name in names if name in timing.tables
                                   and timing.timing_type in ("preset", "rising_edge")})
            if set(tables) != names:
                raise GiselError(f"{library.path}: {plan.name} lacks the rising-edge or preset arc of {pin} from "
                                 f"{related}")
            rise = liberty.stated(tables["cell_rise"], i, j, str(library.path)) if "cell_rise" in tables else None
            found.append((related, pin, rise, liberty.stated(tables["cell_fall"], i, j, str(library.path))))
    table = tables["cell_fall"]
    source = (f"preset cell_rise and rising_edge cell_fall of {library.name} at input slew "
              f"{liberty.number(table.slews[i])} ns and load {liberty.number(table.loads[j])} fF")
    return found, source


def checks(plan: CellPlan, library: liberty.LibraryView) -> tuple[list[tuple[str, str, str, float, float]], str]:
    """(clock pin, data edge, pin, setup, hold) in ns of every data pin at the stated point of the constraint
    tables, each against the clock pin of the plan."""
    view = library_cell(plan, library)
    clocks = liberty.plan_clocks(plan)
    i, j = grids.CONSTRAINT_STATED
    found = []
    table = None
    for port in plan.inputs:
        if port.name in clocks:
            continue
        related = liberty.constraint_clock(plan, port.name)
        limits = {}
        for timing_type in liberty.CONSTRAINT_TYPES:
            constraint = [item for item in view.constraints
                          if item.pin == port.name and item.related == related and item.timing_type == timing_type]
            if len(constraint) != 1:
                raise GiselError(f"{library.path}: {plan.name} has {len(constraint)} {timing_type} groups on "
                                 f"{port.name} against {related}, not one")
            for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                table = constraint[0].tables[name]
                limits.setdefault(edge, []).append(liberty.stated(table, i, j, str(library.path)))
        found += [(related, edge, port.name, setup, hold) for edge, (setup, hold) in limits.items()]
    source = (f"setup_rising and hold_rising rise_constraint and fall_constraint of {library.name} at clock pin "
              f"slew {liberty.number(table.related_slews[i])} ns and data slew {liberty.number(table.data_slews[j])} ns")
    return found, source


def library_cell(plan: CellPlan, library: liberty.LibraryView) -> liberty.CellView:
    """The clocked cell in the library, refused if its clock pins differ from the plan's."""
    if plan.name not in library.cells:
        raise GiselError(f"{plan.name} is not in {library.path}; characterise it first (make lib)")
    view = library.cells[plan.name]
    liberty.check_plan(view, plan, f"{library.path} cell {plan.name}")
    return view


def clocked_body(plan: CellPlan, library: liberty.LibraryView) -> list[str]:
    """Both outputs high while the clock is low, and the next state and its complement taken as the clock rises with
    the enable high or the enable first rises with the clock high.

    The latch keeps its first decision until the clock falls, so a later rise of the enable in the same clock-high
    phase leaves the outputs as they are.
    """
    clock, enable = plan.clocked.clock, plan.clocked.enable
    level = expression(plan.clocked.next_state)
    values = {"IQ": level, "IQN": f"~({level})"}
    events = f"posedge {clock} or negedge {clock}" + (f" or posedge {enable}" if enable else "")
    lines = [f"    reg {DECIDED};", "", f"    always @({events})", f"        if (!{clock}) begin"]
    lines += [f"            {output} <= 1'b1;" for output in plan.clocked.outputs]
    lines.append(f"            {DECIDED} <= 1'b0;")
    lines.append(f"        end else if ({enable + ' && ' if enable else ''}!{DECIDED}) begin")
    lines += [f"            {output} <= {values[variable]};" for output, variable in plan.clocked.outputs.items()]
    lines.append(f"            {DECIDED} <= 1'b1;")
    lines.append("        end")
    found, source = clocked_delays(plan, library)
    lines += ["", "    specify", f"        // {source}; an output only falls from {enable}" if enable
              else f"        // {source}"]
    for related, pin, rise, fall in found:
        if rise is None:
            lines.append(f"        ({related} => {pin}) = {fall:.3f};")
        else:
            lines.append(f"        ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
    limits, source = checks(plan, library)
    lines.append(f"        // {source}")
    lines += [f"        $setuphold(posedge {related}, {edge} {pin}, {setup:.3f}, {hold:.3f});"
              for related, edge, pin, setup, hold in limits]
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
