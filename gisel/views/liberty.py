"""Liberty writer and reader"""

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from gisel import grid as grids
from gisel import logic
from gisel.cells.plan import CellPlan
from gisel.figures import CellFigures, ConstraintTable, LibraryFigures, Table
from gisel.logic import Expression
from gisel.tech import GiselError

GENERATOR = "gisel characterise (make lib)"
INDENT = "    "

# the library header that every file carries and that the reader requires
UNITS = {
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1mA"',
    "pulling_resistance_unit": '"1kohm"',
    "leakage_power_unit": '"1nW"',
}
THRESHOLDS = {
    "input_threshold_pct_rise": grids.DELAY_THRESHOLD * 100,
    "input_threshold_pct_fall": grids.DELAY_THRESHOLD * 100,
    "output_threshold_pct_rise": grids.DELAY_THRESHOLD * 100,
    "output_threshold_pct_fall": grids.DELAY_THRESHOLD * 100,
    "slew_lower_threshold_pct_rise": grids.SLEW_LOW * 100,
    "slew_lower_threshold_pct_fall": grids.SLEW_LOW * 100,
    "slew_upper_threshold_pct_rise": grids.SLEW_HIGH * 100,
    "slew_upper_threshold_pct_fall": grids.SLEW_HIGH * 100,
}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# the delay and energy tables of each timing type that the writer uses; a clocked arc's output falls at the rising
# clock and rises at the falling clock, which asserts the ff group's preset, and an enable arc's output only falls
TIMING_TABLES = {
    "combinational": DELAY_TABLES,
    "rising_edge": ("cell_fall", "fall_transition"),
    "preset": ("cell_rise", "rise_transition"),
}
TIMING_ENERGY = {
    "combinational": ENERGY_TABLES,
    "rising_edge": ("fall_power",),
    "preset": ("rise_power",),
}
CLOCKED_TIMINGS = (("rising_edge", "non_unate"), ("preset", "negative_unate"))
ENABLE_TIMINGS = (("rising_edge", "non_unate"),)
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
FLIP_FLOP = ("clocked_on", "next_state", "preset")
SUPPLY_LEVELS = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}

# data pins whose setup and hold are taken against the enable, by family: the block splits the carry pair while
# CLK is high and before EN rises, and changes the operands only while CLK is low
ENABLE_TIMED = {"carry2": ("CI", "CI_N")}


def header() -> str:
    return f"/* written by {GENERATOR}; edit the cell plans and gisel/characterise, not this file */"


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def fF_to_pF(value: float) -> float:
    return value / 1000


def index(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(kind: str, table: Table) -> str:
    loads = "_".join(number(load).replace(".", "p") for load in (table.loads[0], table.loads[-1]))
    return f"gisel_{kind}_{len(table.slews)}x{len(table.loads)}_{loads}"


def constraint_template_name(table: ConstraintTable) -> str:
    ends = "_".join(number(slew).replace(".", "p") for slew in (table.data_slews[0], table.data_slews[-1]))
    return f"gisel_constraint_{len(table.related_slews)}x{len(table.data_slews)}_{ends}"


def grid_lines(name: str, template: str, first: str, second: str, values, depth: int) -> list[str]:
    pad = INDENT * depth
    rows = [index(row) for row in values]
    lines = [f"{pad}{name} (\"{template}\") {{", f"{pad}{INDENT}index_1 ({first});", f"{pad}{INDENT}index_2 ({second});"]
    lines.append(f"{pad}{INDENT}values ({rows[0]}" + ("," if len(rows) > 1 else ");"))
    for number_of_row, row in enumerate(rows[1:], start=2):
        lines.append(f"{pad}{INDENT * 2}{row}" + ("," if number_of_row < len(rows) else ");"))
    lines.append(f"{pad}}}")
    return lines


def table_lines(name: str, template: str, table: Table, depth: int) -> list[str]:
    return grid_lines(name, template, index(table.slews), index(fF_to_pF(load) for load in table.loads),
                      table.values, depth)


def constraint_lines(name: str, table: ConstraintTable, depth: int) -> list[str]:
    return grid_lines(name, constraint_template_name(table), index(table.related_slews), index(table.data_slews),
                      table.values, depth)


def templates(library: LibraryFigures) -> list[str]:
    seen = {}
    for cell in library.cells:
        for arc in cell.arcs:
            for kind, group in (("delay", "lu_table_template"), ("energy", "power_lut_template")):
                seen.setdefault(template_name(kind, arc.cell_fall), (group, arc.cell_fall))
    lines = []
    for name, (group, table) in seen.items():
        lines += [f"{INDENT}{group} (\"{name}\") {{",
                  f"{INDENT * 2}variable_1 : input_net_transition;" if group == "lu_table_template"
                  else f"{INDENT * 2}variable_1 : input_transition_time;",
                  f"{INDENT * 2}variable_2 : total_output_net_capacitance;",
                  f"{INDENT * 2}index_1 ({index(table.slews)});",
                  f"{INDENT * 2}index_2 ({index(fF_to_pF(load) for load in table.loads)});",
                  f"{INDENT}}}"]

    # setup and hold: clock slew by data slew
    constraints = {}
    for cell in library.cells:
        for constraint in cell.constraints:
            constraints.setdefault(constraint_template_name(constraint.rise_constraint), constraint.rise_constraint)
    for name, table in constraints.items():
        lines += [f"{INDENT}lu_table_template (\"{name}\") {{",
                  f"{INDENT * 2}variable_1 : related_pin_transition;",
                  f"{INDENT * 2}variable_2 : constrained_pin_transition;",
                  f"{INDENT * 2}index_1 ({index(table.related_slews)});",
                  f"{INDENT * 2}index_2 ({index(table.data_slews)});",
                  f"{INDENT}}}"]
    return lines


def flip_flop_lines(cell: CellFigures, depth: int) -> list[str]:
    pad, inner = INDENT * depth, INDENT * (depth + 1)
    lines = []
    for flop in cell.flip_flops:
        first, second = flop.variables
        lines += [f"{pad}ff (\"{first}\", \"{second}\") {{", f"{inner}clocked_on : \"{flop.clocked_on}\";",
                  f"{inner}next_state : \"{flop.next_state}\";", f"{inner}preset : \"{flop.preset}\";", f"{pad}}}"]
    return lines


def timing_lines(arc, depth: int) -> list[str]:
    """One timing group of a combinational arc, the rising-edge and preset groups of a clocked one, or the
    rising-edge group of an enable arc."""
    pad, inner = INDENT * depth, INDENT * (depth + 1)
    delay = template_name("delay", arc.cell_fall)
    if arc.kind == "clocked":
        groups = CLOCKED_TIMINGS
    elif arc.kind == "enable":
        groups = ENABLE_TIMINGS
    elif arc.kind == "combinational":
        groups = (("combinational", arc.sense),)
    else:
        raise GiselError(f"the arc {arc.related} to {arc.pin} is of kind {arc.kind}, which gisel cannot write")
    lines = []
    for timing_type, sense in groups:
        lines += [f"{pad}timing () {{", f"{inner}related_pin : \"{arc.related}\";",
                  f"{inner}timing_sense : {sense};", f"{inner}timing_type : {timing_type};"]
        for name in TIMING_TABLES[timing_type]:
            lines += table_lines(name, delay, getattr(arc, name), depth + 1)
        lines.append(f"{pad}}}")
    return lines


def cell_lines(cell: CellFigures) -> list[str]:
    pad, inner = INDENT, INDENT * 2
    lines = [f"{pad}cell (\"{cell.name}\") {{", f"{inner}area : {number(cell.area)};"]
    if cell.dont_use:
        lines.append(f"{inner}dont_use : true;")
    lines.append(f"{inner}cell_leakage_power : {number(cell.cell_leakage)};")
    for when, value in cell.leakage:
        if when:
            lines += [f"{inner}leakage_power () {{", f"{inner}{INDENT}when : \"{when}\";",
                      f"{inner}{INDENT}value : {number(value)};", f"{inner}}}"]

    # supply pins
    names = [name for name, _ in cell.supplies]
    for name, pg_type in cell.supplies:
        lines += [f"{inner}pg_pin (\"{name}\") {{", f"{inner}{INDENT}pg_type : {pg_type};",
                  f"{inner}{INDENT}voltage_name : \"{name}\";"]
        if pg_type == "primary_power" and "VPB" in names:
            lines.append(f"{inner}{INDENT}related_bias_pin : \"VPB\";")
        if pg_type == "primary_ground" and "VNB" in names:
            lines.append(f"{inner}{INDENT}related_bias_pin : \"VNB\";")
        if pg_type in ("nwell", "pwell"):
            lines.append(f"{inner}{INDENT}physical_connection : device_layer;")
        lines.append(f"{inner}}}")
    if cell.flip_flops:
        lines += flip_flop_lines(cell, 2)

    # signal pins
    deep = inner + INDENT
    for pin in cell.pins:
        lines += [f"{inner}pin (\"{pin.name}\") {{", f"{deep}direction : {pin.direction};",
                  f"{deep}related_power_pin : \"VPWR\";", f"{deep}related_ground_pin : \"VGND\";"]
        if pin.direction == "input":
            if pin.clock:
                lines.append(f"{deep}clock : true;")
            lines += [f"{deep}capacitance : {number(fF_to_pF(pin.capacitance))};",
                      f"{deep}rise_capacitance : {number(fF_to_pF(pin.rise_capacitance))};",
                      f"{deep}fall_capacitance : {number(fF_to_pF(pin.fall_capacitance))};",
                      f"{deep}max_transition : {number(pin.max_transition)};"]
            for constraint in (item for item in cell.constraints if item.pin == pin.name):
                lines += [f"{deep}timing () {{", f"{deep}{INDENT}related_pin : \"{constraint.related}\";",
                          f"{deep}{INDENT}timing_type : {constraint.timing_type};"]
                for name in CONSTRAINT_TABLES:
                    lines += constraint_lines(name, getattr(constraint, name), 4)
                lines.append(f"{deep}}}")
            lines.append(f"{inner}}}")
            continue
        lines += [f"{deep}function : \"{pin.function}\";",
                  f"{deep}max_capacitance : {number(fF_to_pF(pin.max_capacitance))};"]
        for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
            energy = template_name("energy", arc.cell_fall)
            lines += timing_lines(arc, 3)
            lines += [f"{deep}internal_power () {{", f"{deep}{INDENT}related_pin : \"{arc.related}\";"]
            if arc.rise_energy is not None:
                lines += table_lines("rise_power", energy, arc.rise_energy, 4)
            lines += table_lines("fall_power", energy, arc.fall_energy, 4)
            lines.append(f"{deep}}}")
        lines.append(f"{inner}}}")
    lines.append(f"{pad}}}")
    return lines


def library_name(corner_name: str) -> str:
    return f"gisel__{corner_name}"


def write(library: LibraryFigures) -> str:
    corner = library.corner
    pad = INDENT
    lines = [header(), f"library (\"{library_name(corner.name)}\") {{", f"{pad}technology (\"cmos\");",
             f"{pad}delay_model : table_lookup;"]
    lines += [f"{pad}{name} : {value};" for name, value in UNITS.items()]
    lines += [f"{pad}capacitive_load_unit (1, \"pf\");",
              f"{pad}nom_process : 1;", f"{pad}nom_voltage : {number(corner.vdd)};",
              f"{pad}nom_temperature : {number(corner.temp)};",
              f"{pad}operating_conditions (\"{corner.name}\") {{",
              f"{pad * 2}process : 1;", f"{pad * 2}voltage : {number(corner.vdd)};",
              f"{pad * 2}temperature : {number(corner.temp)};", f"{pad}}}",
              f"{pad}default_operating_conditions : \"{corner.name}\";"]
    lines += [f"{pad}{name} : {number(value)};" for name, value in THRESHOLDS.items()]
    lines += [f"{pad}slew_derate_from_library : 1;",
              f"{pad}default_max_transition : {number(grids.SLEW_RANGE_NS[1])};",
              f"{pad}default_cell_leakage_power : 0;", f"{pad}default_fanout_load : 1;",
              f"{pad}default_inout_pin_cap : 0;", f"{pad}default_input_pin_cap : 0;",
              f"{pad}default_output_pin_cap : 0;"]
    levels = {"vdd": corner.vdd, "0": 0.0}
    supplies = {}
    for cell in library.cells:
        for name, pg_type in cell.supplies:
            supplies.setdefault(name, levels[SUPPLY_LEVELS[pg_type]])
    lines += [f"{pad}voltage_map (\"{name}\", {number(value)});" for name, value in supplies.items()]
    lines += templates(library)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


# reading
REQUIRED = tuple(UNITS) + tuple(THRESHOLDS) + ("capacitive_load_unit", "nom_voltage", "nom_temperature",
                                               "default_operating_conditions")


@dataclass(frozen=True)
class Timing:
    related: str
    pin: str
    sense: str
    tables: dict[str, Table]
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Constraint:
    pin: str
    related: str
    timing_type: str
    tables: dict[str, ConstraintTable]


@dataclass(frozen=True)
class CellView:
    name: str
    area: float
    leakage: float
    capacitance: dict[str, float]
    functions: dict[str, str]
    timings: tuple[Timing, ...]
    flip_flops: tuple[dict[str, str], ...] = ()
    constraints: tuple[Constraint, ...] = ()
    clocks: tuple[str, ...] = ()


@dataclass(frozen=True)
class LibraryView:
    name: str
    path: Path
    vdd: float
    temp: float
    cells: dict[str, CellView]


def text_of(value) -> str:
    return str(value).strip().strip('"')


def numbers(text) -> tuple[float, ...]:
    return tuple(float(part) for part in text_of(text).replace("\\", "").split(",") if part.strip())


def figure(value, source: str, what: str) -> float:
    """One number of the file, refusing text that is not a finite number."""
    try:
        parsed = float(text_of(value))
    except ValueError as error:
        raise GiselError(f"{source}: {what} is '{text_of(value)}', not a number") from error
    if not math.isfinite(parsed):
        raise GiselError(f"{source}: {what} is not finite")
    return parsed


def read_table(group, source: str) -> Table:
    try:
        slews = numbers(group["index_1"][0])
        loads = tuple(value * 1000 for value in numbers(group["index_2"][0]))
        rows = tuple(numbers(row) for row in group["values"])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise GiselError(f"{source}: a table lacks its indices or values ({error})") from error
    if not all(math.isfinite(value) for value in slews + loads + tuple(v for row in rows for v in row)):
        raise GiselError(f"{source}: a table holds a number that is not finite")
    return Table(slews, loads, rows)


def stated(table: Table | ConstraintTable, i: int, j: int, source: str) -> float:
    """The entry at a stated index pair, refusing a table too small to hold it."""
    if i >= len(table.values) or j >= len(table.values[i]):
        raise GiselError(f"{source}: a table of {len(table.values)} x {len(table.values[0])} has no entry ({i}, {j})")
    return table.values[i][j]


def read_constraint_table(group, source: str) -> ConstraintTable:
    """A setup or hold table: clock slews, data slews and values, all in ns."""
    try:
        related = numbers(group["index_1"][0])
        data = numbers(group["index_2"][0])
        rows = tuple(numbers(row) for row in group["values"])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise GiselError(f"{source}: a constraint table lacks its indices or values ({error})") from error
    if not all(math.isfinite(value) for value in related + data + tuple(v for row in rows for v in row)):
        raise GiselError(f"{source}: a constraint table holds a number that is not finite")
    return ConstraintTable(related, data, rows)


def read_flip_flops(cell, source: str) -> tuple[dict[str, str], ...]:
    """The cell's ff groups as their variables and attributes, refusing one that lacks an attribute."""
    found = []
    for group in cell.get_groups("ff"):
        variables = [text_of(argument) for argument in group.args]
        if len(variables) != 2:
            raise GiselError(f"{source}: an ff group names {len(variables)} variables, not two")
        flop = {"variables": " ".join(variables)}
        for attribute in FLIP_FLOP:
            if group.get(attribute) is None:
                raise GiselError(f"{source}: ff group {variables[0]} lacks {attribute}")
            flop[attribute] = text_of(group[attribute])
        Expression(flop["next_state"])
        found.append(flop)
    if len({flop["clocked_on"] for flop in found}) > 1:
        raise GiselError(f"{source}: the ff groups are clocked on different pins")
    return tuple(found)


def read_output_timings(pin, pin_name: str, source: str) -> list[Timing]:
    """The timing groups of an output with their delay tables and the energy tables of their related pin."""
    powers = {text_of(group.get("related_pin")): group for group in pin.get_groups("internal_power")}
    timings = []
    for timing in pin.get_groups("timing"):
        related = text_of(timing.get("related_pin"))
        timing_type = text_of(timing.get("timing_type")) if timing.get("timing_type") is not None else "combinational"
        if timing_type not in TIMING_TABLES:
            raise GiselError(f"{source}: the arc {related} to {pin_name} has timing_type {timing_type}, which gisel "
                             "does not read")
        if related not in powers:
            raise GiselError(f"{source}: the arc {related} to {pin_name} has no internal_power")
        tables = {}
        for group, names in ((timing, TIMING_TABLES[timing_type]), (powers[related], TIMING_ENERGY[timing_type])):
            for table in names:
                found = group.get_groups(table)
                if not found:
                    raise GiselError(f"{source}: the {timing_type} arc {related} to {pin_name} lacks {table}")
                tables[table] = read_table(found[0], source)
        timings.append(Timing(related, pin_name, text_of(timing.get("timing_sense")), tables, timing_type))
    return timings


def read_constraints(pin, pin_name: str, source: str) -> list[Constraint]:
    found = []
    for timing in pin.get_groups("timing"):
        related = text_of(timing.get("related_pin"))
        timing_type = text_of(timing.get("timing_type"))
        if timing_type not in CONSTRAINT_TYPES:
            raise GiselError(f"{source}: input {pin_name} has a timing group of type {timing_type}, which gisel does "
                             "not read")
        tables = {}
        for name in CONSTRAINT_TABLES:
            groups = timing.get_groups(name)
            if not groups:
                raise GiselError(f"{source}: the {timing_type} of {pin_name} lacks {name}")
            tables[name] = read_constraint_table(groups[0], source)
        found.append(Constraint(pin_name, related, timing_type, tables))
    return found


def check_clocked(view: CellView, inputs: list[str], source: str) -> None:
    """A cell with ff groups needs every pin of clocked_on marked clock and every pin marked clock in clocked_on,
    every output on the state of one group with a rising-edge arc from each clock pin and a preset arc from the
    preset's pin, and a setup and a hold on every other input, all against one of the clock pins."""
    flop = view.flip_flops[0]
    clocks = Expression(flop["clocked_on"]).pins()
    for pin in clocks:
        if pin not in inputs or pin not in view.clocks:
            raise GiselError(f"{source}: clocked_on names {pin}, which is no input marked clock : true")
    unnamed = [pin for pin in view.clocks if pin not in clocks]
    if unnamed:
        raise GiselError(f"{source}: {', '.join(unnamed)} marked clock : true but not in clocked_on "
                         f"\"{flop['clocked_on']}\"")
    presets = Expression(flop["preset"]).pins()
    if len(presets) != 1 or presets[0] not in clocks:
        raise GiselError(f"{source}: the preset \"{flop['preset']}\" must name one pin of clocked_on")
    variables = [flop["variables"].split()[0] for flop in view.flip_flops]
    for pin, function in view.functions.items():
        if function not in variables:
            raise GiselError(f"{source}: output {pin} has function {function}, which is the state of no ff group")
        for clock in clocks:
            types = {timing.timing_type for timing in view.timings if timing.pin == pin and timing.related == clock}
            needed = CLOCKED_TIMINGS if clock == presets[0] else ENABLE_TIMINGS
            missing = [name for name, _ in needed if name not in types]
            if missing:
                raise GiselError(f"{source}: output {pin} lacks its {' and '.join(missing)} arc from {clock}")
    for pin in inputs:
        if pin in clocks:
            continue
        related = sorted({constraint.related for constraint in view.constraints if constraint.pin == pin})
        if len(related) > 1:
            raise GiselError(f"{source}: input {pin} has setup and hold against {' and '.join(related)}, not "
                             "against one clock pin")
        if related and related[0] not in clocks:
            raise GiselError(f"{source}: input {pin} has setup and hold against {related[0]}, which is not in "
                             f"clocked_on \"{flop['clocked_on']}\"")
        types = {constraint.timing_type for constraint in view.constraints if constraint.pin == pin}
        missing = [name for name in CONSTRAINT_TYPES if name not in types]
        if missing:
            against = related[0] if related else " or ".join(clocks)
            raise GiselError(f"{source}: input {pin} lacks its {' and '.join(missing)} against {against}")


def plan_clocks(plan: CellPlan) -> list[str]:
    """The clock pins of a clocked plan: the clock, and the enable if it has one."""
    return [plan.clocked.clock] + ([plan.clocked.enable] if plan.clocked.enable else [])


def constraint_clock(plan: CellPlan, pin: str) -> str:
    """The clock pin against which a data pin of a clocked plan has its setup and hold."""
    if plan.clocked.enable and pin in ENABLE_TIMED.get(plan.family, ()):
        return plan.clocked.enable
    return plan.clocked.clock


def check_plan(view: CellView, plan: CellPlan, source: str) -> None:
    """Refuse a clocked cell whose ff groups are not clocked on the plan's clock pins, or whose data pins have setup
    and hold against a clock pin other than the plan's."""
    if not view.flip_flops:
        raise GiselError(f"{source}: {plan.name} has no ff group")
    expected = plan_clocks(plan)
    for flop in view.flip_flops:
        condition = Expression(flop["clocked_on"])
        if sorted(condition.pins()) != sorted(expected) or not all(
                condition(levels) == all(levels.values()) for levels in logic.states(expected)):
            raise GiselError(f"{source}: ff group {flop['variables'].split()[0]} is clocked on "
                             f"\"{flop['clocked_on']}\", not on {' & '.join(expected)}")
    for constraint in view.constraints:
        wanted = constraint_clock(plan, constraint.pin)
        if constraint.related != wanted:
            raise GiselError(f"{source}: the {constraint.timing_type} of {constraint.pin} is against "
                             f"{constraint.related}, not against {wanted}")


def load(path: Path) -> LibraryView:
    """Read a Liberty file, refusing one that lacks a header attribute, a cell's area or a timing table."""
    path = Path(path)
    if not path.is_file():
        raise GiselError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise GiselError(f"{path}: not readable as Liberty ({error})") from error
    missing = [name for name in REQUIRED if library.get(name) is None]
    if missing:
        raise GiselError(f"{path}: the library header lacks {', '.join(missing)}")
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise GiselError(f"{path}: the library has no operating_conditions")
    vdd = figure(library["nom_voltage"], str(path), "nom_voltage")
    temp = figure(library["nom_temperature"], str(path), "nom_temperature")
    for attribute, nominal in (("voltage", vdd), ("temperature", temp)):
        if conditions[0].get(attribute) is None:
            raise GiselError(f"{path}: operating_conditions lacks {attribute}")
        if figure(conditions[0][attribute], str(path), attribute) != nominal:
            raise GiselError(f"{path}: operating_conditions and the nominal {attribute} disagree")
    if not library.get_groups("cell"):
        raise GiselError(f"{path}: the library has no cell")
    cells = {}
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        source = f"{path} cell {name}"
        for attribute in ("area", "cell_leakage_power"):
            if cell.get(attribute) is None:
                raise GiselError(f"{source}: no {attribute}")
        capacitance, functions, timings, constraints, clocks, inputs = {}, {}, [], [], [], []
        for pin in cell.get_groups("pin"):
            pin_name = text_of(pin.args[0])
            direction = text_of(pin.get("direction"))
            if direction == "input":
                inputs.append(pin_name)
                if pin.get("capacitance") is None:
                    raise GiselError(f"{source}: input {pin_name} has no capacitance")
                capacitance[pin_name] = figure(pin["capacitance"], source, f"capacitance of {pin_name}") * 1000
                if pin.get("clock") is not None and text_of(pin["clock"]) == "true":
                    clocks.append(pin_name)
                constraints += read_constraints(pin, pin_name, source)
            elif direction == "output":
                if pin.get("function") is None:
                    raise GiselError(f"{source}: output {pin_name} has no function")
                functions[pin_name] = text_of(pin["function"])
                timings += read_output_timings(pin, pin_name, source)
                if not pin.get_groups("timing") and Expression(functions[pin_name]).pins():
                    raise GiselError(f"{source}: output {pin_name} depends on inputs but has no timing")
            else:
                raise GiselError(f"{source}: pin {pin_name} has no direction")
        view = CellView(name, figure(cell["area"], source, "area"),
                        figure(cell["cell_leakage_power"], source, "cell_leakage_power"), capacitance, functions,
                        tuple(timings), read_flip_flops(cell, source), tuple(constraints), tuple(clocks))
        if view.flip_flops:
            check_clocked(view, inputs, source)
        elif constraints or any(timing.timing_type != "combinational" for timing in timings):
            raise GiselError(f"{source}: clocked arcs or constraints without an ff group")
        cells[name] = view
    return LibraryView(text_of(library.args[0]), path, vdd, temp, cells)
