"""Liberty writer and reader"""

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gisel import cells
from gisel.corners import SPEC_CORNERS, TYPICAL, Corner
from gisel.figures import ArcFigures, CellFigures, LibraryFigures, PinFigures, Table
from gisel.tech import GiselError
from gisel.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CORNER = Corner("tt_025C_3v30", "tt", 3.3, 25.0)
SUPPLIES = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))

# grid of the specification: slews in ns, loads in fF per unit of drive
SPEC_SLEWS = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
SPEC_LOADS = (1.0, 3.0, 8.0, 20.0, 40.0, 80.0)
SPEC_CONSTRAINT_SLEWS = (0.05, 0.5, 2.0)
ROW_HEIGHT = 4.07


def liberty_folder() -> Path:
    """The committed lib/ when it exists, else build/lib."""
    for folder in (ROOT / "lib", ROOT / "build" / "lib"):
        if folder.is_dir():
            return folder
    pytest.fail("neither lib/ nor build/lib holds Liberty files; run make lib")


def liberty_file(corner: str) -> Path:
    path = liberty_folder() / f"{liberty.library_name(corner)}.lib"
    assert path.is_file(), f"no Liberty file {path}; run make lib"
    return path


def table(first: float) -> Table:
    """A 2 x 2 table whose entries tell their table and position apart."""
    return Table((0.05, 2.0), (1.0, 80.0), ((first, first + 0.01), (first + 0.02, first + 0.03)))


def small_library() -> LibraryFigures:
    arc = ArcFigures("A", "Y", "negative_unate", ("",), cell_rise=table(0.1), cell_fall=table(0.2),
                     rise_transition=table(0.3), fall_transition=table(0.4), rise_energy=table(0.5),
                     fall_energy=table(-0.6))
    pins = (PinFigures("A", "input", rise_capacitance=4.7, fall_capacitance=4.8, max_transition=2.0),
            PinFigures("Y", "output", function="!A", max_capacitance=80.0))
    inverter = CellFigures("gisel_inv_1", 5.8608, SUPPLIES, pins, (arc,), (("!A", 0.02), ("A", 0.01)))
    tap = CellFigures("gisel_tap_1", 3.9072, (("VGND", "primary_ground"), ("VPWR", "primary_power")), (), (),
                      (("", 0.0),), dont_use=True)
    return LibraryFigures(CORNER, [inverter, tap])


@pytest.fixture(scope="module")
def written() -> str:
    print("writing a library of an inverter and a tap")
    return liberty.write(small_library())


def test_first_line_names_the_generator(written):
    print(f"first line: {written.splitlines()[0]}")
    assert written.splitlines()[0].startswith("/* written by gisel characterise")


def test_header_read_by_the_maintained_parser(written):
    print("reading the header with liberty-parser")
    library = parse_liberty(written)
    assert liberty.text_of(library.args[0]) == "gisel__tt_025C_3v30"
    assert liberty.text_of(library["time_unit"]) == "1ns"
    assert liberty.text_of(library["voltage_unit"]) == "1V"
    assert [liberty.text_of(value) for value in library["capacitive_load_unit"]] == ["1", "pf"]
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == 50
        assert library[f"output_threshold_pct_{edge}"] == 50
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1
    assert liberty.text_of(conditions[0].args[0]) == "tt_025C_3v30"
    assert conditions[0]["voltage"] == pytest.approx(3.3)
    assert conditions[0]["temperature"] == pytest.approx(25.0)
    assert liberty.text_of(library["default_operating_conditions"]) == "tt_025C_3v30"
    maps = {liberty.text_of(attribute.value[0]): attribute.value[1]
            for attribute in library.attributes if attribute.name == "voltage_map"}
    print(f"voltage maps: {maps}")
    assert maps == {"VGND": 0, "VNB": 0, "VPB": pytest.approx(3.3), "VPWR": pytest.approx(3.3)}


def floats(text) -> list[float]:
    return [float(part) for part in str(text).strip('"').split(",")]


def test_cells_read_by_the_maintained_parser(written):
    print("reading the cells with liberty-parser: capacitances and loads in pF")
    library = parse_liberty(written)
    cell = library.get_groups("cell", "gisel_inv_1")[0]
    assert cell["area"] == pytest.approx(5.8608)
    assert cell["cell_leakage_power"] == pytest.approx(0.015)
    pin_a = cell.get_groups("pin", "A")[0]
    print(f"  A: capacitance {pin_a['capacitance']} pF for 4.75 fF")
    assert pin_a["capacitance"] == pytest.approx(0.00475)
    assert pin_a["rise_capacitance"] == pytest.approx(0.0047)
    assert pin_a["fall_capacitance"] == pytest.approx(0.0048)
    pin_y = cell.get_groups("pin", "Y")[0]
    assert liberty.text_of(pin_y["function"]) == "!A"
    assert pin_y["max_capacitance"] == pytest.approx(0.08)
    timing = pin_y.get_groups("timing")[0]
    assert liberty.text_of(timing["related_pin"]) == "A"
    assert liberty.text_of(timing["timing_sense"]) == "negative_unate"
    rise = timing.get_groups("cell_rise")[0]
    assert floats(rise["index_1"][0]) == pytest.approx([0.05, 2.0])
    assert floats(rise["index_2"][0]) == pytest.approx([0.001, 0.08])
    assert rise.get_array("values").shape == (2, 2)
    assert rise.get_array("values").flatten().tolist() == pytest.approx([0.1, 0.11, 0.12, 0.13])
    power = pin_y.get_groups("internal_power")[0]
    fall = power.get_groups("fall_power")[0].get_array("values")
    assert fall.flatten().tolist() == pytest.approx([-0.6, -0.59, -0.58, -0.57])
    tap = library.get_groups("cell", "gisel_tap_1")[0]
    assert tap.get_groups("pin") == []
    assert liberty.text_of(tap["dont_use"]) == "true"


def test_written_library_loads(written, tmp_path):
    print("reading the written library back with liberty.load")
    path = tmp_path / "small.lib"
    path.write_text(written)
    view = liberty.load(path)
    assert view.name == "gisel__tt_025C_3v30"
    assert view.vdd == pytest.approx(3.3) and view.temp == pytest.approx(25.0)
    assert set(view.cells) == {"gisel_inv_1", "gisel_tap_1"}
    inverter = view.cells["gisel_inv_1"]
    assert inverter.area == pytest.approx(5.8608)
    assert inverter.capacitance == {"A": pytest.approx(4.75)}
    assert inverter.functions == {"Y": "!A"}
    (timing,) = inverter.timings
    assert (timing.related, timing.pin, timing.sense) == ("A", "Y", "negative_unate")
    firsts = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.4,
              "rise_power": 0.5, "fall_power": -0.6}
    for name, first in firsts.items():
        read = timing.tables[name]
        print(f"  {name}: {read.values}")
        assert read.slews == pytest.approx((0.05, 2.0))
        assert read.loads == pytest.approx((1.0, 80.0))
        assert read.at(0.05, 1.0) == pytest.approx(first)
        assert read.at(0.05, 80.0) == pytest.approx(first + 0.01)
        assert read.at(2.0, 1.0) == pytest.approx(first + 0.02)
    tap = view.cells["gisel_tap_1"]
    assert (tap.capacitance, tap.functions, tap.timings) == ({}, {}, ())


# one section deleted at a time

def delete_line(text: str, pattern: str) -> str:
    changed, count = re.subn(rf"^[ \t]*{pattern}[^\n]*\n", "", text, count=1, flags=re.M)
    assert count == 1, f"no line matches {pattern}"
    return changed


def delete_group(text: str, pattern: str) -> str:
    """Delete the first group whose opening line matches `pattern`, down to its closing brace."""
    match = re.search(rf"^[ \t]*{pattern}[^\n]*\{{[ \t]*\n", text, flags=re.M)
    assert match, f"no group matches {pattern}"
    depth, position = 1, match.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        assert brace, f"the group {pattern} never closes"
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    end = text.index("\n", position) + 1
    return text[:match.start()] + text[end:]


MISSING = {
    "operating_conditions": (lambda text: delete_group(text, r"operating_conditions \("), "no operating_conditions"),
    "time_unit": (lambda text: delete_line(text, "time_unit :"), "lacks time_unit"),
    "capacitive_load_unit": (lambda text: delete_line(text, r"capacitive_load_unit \("),
                             "lacks capacitive_load_unit"),
    "slew threshold": (lambda text: delete_line(text, "slew_upper_threshold_pct_fall :"),
                       "lacks slew_upper_threshold_pct_fall"),
    "area": (lambda text: delete_line(text, "area :"), "gisel_inv_1: no area"),
    "tap area": (lambda text: delete_line(text, "area : 3.9072"), "gisel_tap_1: no area"),
    "cell_leakage_power": (lambda text: delete_line(text, "cell_leakage_power :"), "no cell_leakage_power"),
    "input capacitance": (lambda text: delete_line(text, "capacitance :"), "input A has no capacitance"),
    "output function": (lambda text: delete_line(text, "function :"), "output Y has no function"),
    "pin direction": (lambda text: delete_line(text, "direction : input"), "pin A has no direction"),
    "cell_fall": (lambda text: delete_group(text, r"cell_fall \("), "lacks cell_fall"),
    "fall_transition": (lambda text: delete_group(text, r"fall_transition \("), "lacks fall_transition"),
    "fall_power": (lambda text: delete_group(text, r"fall_power \("), "lacks fall_power"),
    "internal_power": (lambda text: delete_group(text, r"internal_power \(\)"), "has no internal_power"),
    "table values": (lambda text: re.sub(r'^[ \t]*values \("0\.1, .*?\);\n', "", text, count=1, flags=re.M | re.S),
                     "lacks its indices or values"),
    "table row": (lambda text: re.sub(r'",\s*"0\.12, 0\.13"\);', '");', text, count=1), "do not fit"),
    "every cell": (lambda text: text[:text.index('    cell ("')] + "}\n", "no cell"),
    "operating voltage": (lambda text: re.sub(r"(operating_conditions[^{]*\{[^}]*?voltage : )[0-9.]+", r"\g<1>1.8",
                                              text, count=1), "disagree"),
}


@pytest.mark.parametrize("section", list(MISSING))
def test_missing_section_refused(section, written, tmp_path):
    delete, words = MISSING[section]
    text = delete(written)
    assert text != written
    print(f"refusing a library without its {section}: {len(written) - len(text)} characters deleted")
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(GiselError, match=words):
        liberty.load(path)


def test_output_without_timing_refused(written, tmp_path):
    print("refusing a library whose output Y has a function and no timing group")
    path = tmp_path / "broken.lib"
    path.write_text(delete_group(written, r"timing \(\)"))
    with pytest.raises(GiselError):
        liberty.load(path)


@pytest.mark.parametrize("old, new", [("area : 5.8608;", "area : 5.8.608;"),
                                      ("capacitance : 0.00475;", "capacitance : nan;")])
def test_garbled_number_refused(old, new, written, tmp_path):
    print(f"refusing a library with '{new}'")
    assert old in written
    path = tmp_path / "broken.lib"
    path.write_text(written.replace(old, new, 1))
    with pytest.raises(GiselError):
        liberty.load(path)


def test_garbled_table_entry_refused(written, tmp_path):
    print("refusing a table entry 0.1.1")
    path = tmp_path / "broken.lib"
    path.write_text(written.replace('"0.1, 0.11"', '"0.1.1, 0.11"', 1))
    with pytest.raises(GiselError, match="lacks its indices or values"):
        liberty.load(path)


def test_file_that_is_not_liberty_refused():
    print("refusing a SPICE netlist named .lib")
    with pytest.raises(GiselError, match="not readable as Liberty"):
        liberty.load(CASES / "not_liberty.lib")


def test_missing_file_refused(tmp_path):
    print("refusing a Liberty file that does not exist")
    with pytest.raises(GiselError, match="no Liberty file"):
        liberty.load(tmp_path / "absent.lib")


# the committed or built libraries

@pytest.mark.parametrize("corner", list(SPEC_CORNERS))
def test_library_of_each_corner_loads(corner):
    path = liberty_file(corner)
    print(f"reading {path}")
    view = liberty.load(path)
    assert view.name == liberty.library_name(corner)
    assert view.vdd == pytest.approx(SPEC_CORNERS[corner].vdd)
    assert view.temp == pytest.approx(SPEC_CORNERS[corner].temp)
    assert set(view.cells) == set(cells.CELLS)


def test_typical_library_holds_every_cell_on_the_grid():
    path = liberty_file(TYPICAL)
    print(f"checking the cells, areas and grids of {path}")
    view = liberty.load(path)
    assert set(view.cells) == set(cells.CELLS)
    for name in cells.CELLS:
        plan = cells.get(name)
        cell = view.cells[name]
        print(f"  {name}: area {cell.area} um2, width {plan.width} um x {plan.rows} rows of {ROW_HEIGHT} um")
        assert cell.area == pytest.approx(plan.width * plan.rows * ROW_HEIGHT, rel=1e-5)
        assert set(cell.capacitance) == {port.name for port in plan.inputs}
        assert cell.functions == plan.functions
        if plan.clocked:
            clock, enable = plan.clocked.clock, plan.clocked.enable
            clocks = [clock] + ([enable] if enable else [])
            expected = [(clock, port.name, kind) for port in plan.outputs for kind in ("rising_edge", "preset")]
            expected += [(enable, port.name, "rising_edge") for port in plan.outputs if enable]
            assert sorted((timing.related, timing.pin, timing.timing_type) for timing in cell.timings) == sorted(
                expected)
            assert sorted((item.pin, item.related, item.timing_type) for item in cell.constraints) == sorted(
                (port.name, liberty.constraint_clock(plan, port.name), kind) for port in plan.inputs
                if port.name not in clocks for kind in liberty.CONSTRAINT_TYPES)
            for item in cell.constraints:
                for table_name, read in item.tables.items():
                    assert read.related_slews == pytest.approx(SPEC_CONSTRAINT_SLEWS), table_name
                    assert read.data_slews == pytest.approx(SPEC_CONSTRAINT_SLEWS), table_name
            print(f"  {name}: rising-edge and preset arcs of {len(plan.outputs)} outputs, setup and hold of "
                  f"{len(cell.constraints) // 2} inputs on a 3 x 3 grid")
        else:
            assert len(cell.timings) == len(plan.inputs) * len(plan.timed_outputs)
        for timing in cell.timings:
            assert set(timing.tables) == set(liberty.TIMING_TABLES[timing.timing_type]
                                             + liberty.TIMING_ENERGY[timing.timing_type])
            for table_name, read in timing.tables.items():
                assert len(read.values) == 6 and all(len(row) == 6 for row in read.values), table_name
                assert read.slews == pytest.approx(SPEC_SLEWS)
                assert read.loads == pytest.approx(tuple(load * plan.drive for load in SPEC_LOADS))
            loads = next(iter(timing.tables.values())).loads
            print(f"  {name} {timing.related}-{timing.pin} {timing.timing_type}: 6 x 6 tables, loads {loads[0]:g} "
                  f"to {loads[-1]:g} fF")
