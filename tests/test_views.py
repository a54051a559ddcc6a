"""Schematic, LEF and Verilog writers"""

import dataclasses
import re
from pathlib import Path

import pytest

from gisel import cells, template
from gisel.tech import GiselError
from gisel.views import header, lef, spice, verilog


def parse_devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_inverter_schematic(drive):
    print(f"writing the schematic of gisel_inv_{drive}")
    text = spice.schematic(cells.get(f"gisel_inv_{drive}"))
    assert text.splitlines()[0] == header("*")
    assert f".subckt gisel_inv_{drive} A VGND VNB VPB VPWR Y" in text
    devices = parse_devices(text)
    assert len(devices) == 2 * drive
    nfets = [line for line in devices if line[5] == "sky130_fd_pr__nfet_g5v0d10v5"]
    pfets = [line for line in devices if line[5] == "sky130_fd_pr__pfet_g5v0d10v5"]
    assert [line[0] for line in nfets] == [f"XMN{index}" for index in range(drive)]
    assert [line[0] for line in pfets] == [f"XMP{index}" for index in range(drive)]
    assert all(line[1:5] == ["Y", "A", "VGND", "VNB"] and line[6:] == ["w=0.75", "l=0.5"] for line in nfets)
    assert all(line[1:5] == ["Y", "A", "VPWR", "VPB"] and line[6:] == ["w=1.5", "l=0.5"] for line in pfets)


def test_empty_cells_have_no_devices():
    for name in ("gisel_tap_1", "gisel_fill_1"):
        print(f"writing the schematic of {name}")
        assert parse_devices(spice.schematic(cells.get(name))) == []
    assert ".subckt gisel_tap_1 VGND VPWR" in spice.schematic(cells.get("gisel_tap_1"))


def lef_pins(text: str) -> dict[str, list[tuple[float, ...]]]:
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S):
        pins[name] = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
    return pins


@pytest.mark.parametrize("name", cells.CELLS)
def test_lef_size_site_and_pins(name):
    print(f"writing the LEF of {name}")
    plan = cells.get(name)
    site = template.frame(plan.rows).site
    text = lef.macro(plan, plan.layout())
    assert text.splitlines()[0] == header("#")
    assert f"SIZE {plan.width:.3f} BY {site.height:.3f} ;" in text
    assert f"SITE {site.name} ;" in text
    pins = lef_pins(text)
    assert set(pins) == {port.name for port in plan.ports}
    for port in plan.inputs + plan.outputs:
        for x0, y0, x1, y1 in pins[port.name]:
            assert 0 <= x0 < x1 <= plan.width and 0 <= y0 < y1 <= site.height


def test_double_height_lef():
    from test_template import bare_plan
    plan = bare_plan(rows=2, sites=6)
    print(f"writing the LEF of {plan.name}, {plan.sites} sites on two rows")
    text = lef.macro(plan, plan.layout())
    assert "  SIZE 2.880 BY 8.140 ;" in text.splitlines()
    assert "  SITE gisel_site_dbl ;" in text.splitlines()
    assert "  SYMMETRY X Y R90 ;" in text.splitlines()
    pins = lef_pins(text)
    assert sorted(pins["VGND"]) == [(0.0, -0.24, 2.88, 0.24), (0.0, 7.9, 2.88, 8.38)]
    assert pins["VPWR"] == [(0.0, 3.83, 2.88, 4.31)]
    assert pins["VPB"] == [(0.155, 3.985, 0.325, 4.155)]
    assert pins["VNB"] == [(0.155, -0.085, 0.325, 0.085)]
    assert text.count("    PORT") == 4


def test_lef_of_three_rows_refused():
    from test_template import bare_plan
    plan = bare_plan(rows=2, sites=2)
    print("writing the LEF of a plan that claims three rows")
    with pytest.raises(GiselError, match="a cell of 3 rows has no site"):
        lef.macro(dataclasses.replace(plan, rows=3), plan.layout())


@pytest.mark.parametrize("name", [name for name in cells.CELLS if cells.get(name).inputs or cells.get(name).outputs])
def test_signal_pins_on_grid_and_tracks(name):
    from test_carry2_layout import access_tracks, obstructions, pin_rects
    print(f"checking the pins of {name} against the li1 and met1 tracks and the met1 obstructions")
    plan = cells.get(name)
    text = lef.macro(plan, plan.layout())
    blocked = obstructions(text, "met1")
    for port in plan.inputs + plan.outputs:
        reachable = sorted({track for pin in pin_rects(text, port.name) for track in access_tracks(pin, blocked)})
        print(f"  {port.name}: met1 tracks {reachable}")
        assert len(reachable) >= 2, f"{port.name} meets fewer than two free met1 tracks on the site grid"


def test_lef_obstructions_cover_rails_on_li1():
    print("checking the li1 obstructions of gisel_inv_1")
    plan = cells.get("gisel_inv_1")
    text = lef.macro(plan, plan.layout())
    obstruction = text[text.index("  OBS"):]
    assert "LAYER li1" in obstruction
    assert "RECT 0.000 -0.085 1.440 0.085 ;" in obstruction


def typical_library():
    from gisel.corners import TYPICAL
    from gisel.views import liberty
    path = Path(__file__).parent.parent / "lib" / f"{liberty.library_name(TYPICAL)}.lib"
    return liberty.load(path)


def test_verilog_function():
    print("writing the Verilog of gisel_inv_1 and gisel_fill_1")
    library = typical_library()
    text = verilog.model(cells.get("gisel_inv_1"), library)
    assert text.splitlines()[0] == verilog.header()
    assert "module gisel_inv_1 (" in text and "assign Y = ~A;" in text
    assert "`ifdef USE_POWER_PINS" in text
    fill = verilog.model(cells.get("gisel_fill_1"), library)
    assert "assign" not in fill and "specify" not in fill


def test_verilog_delays_are_the_stated_table_entries():
    from gisel import grid
    library = typical_library()
    i, j = grid.STATED
    for name in ("gisel_inv_1", "gisel_inv_4"):
        timing = library.cells[name].timings[0]
        rise = timing.tables["cell_rise"].values[i][j]
        fall = timing.tables["cell_fall"].values[i][j]
        print(f"{name}: specify A => Y against cell_rise {rise} and cell_fall {fall} at grid point {i}, {j}")
        text = verilog.model(cells.get(name), library)
        assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in text
        slew, load = timing.tables["cell_rise"].slews[i], timing.tables["cell_rise"].loads[j]
        assert f"at input slew {slew:g} ns and load {load:g} fF" in text


def test_verilog_refuses_a_cell_missing_from_the_liberty():
    from dataclasses import replace
    from gisel.tech import GiselError
    print("refusing gisel_inv_1 against a library that lacks it")
    library = typical_library()
    others = {name: cell for name, cell in library.cells.items() if name != "gisel_inv_1"}
    with pytest.raises(GiselError, match="not in"):
        verilog.model(cells.get("gisel_inv_1"), replace(library, cells=others))
    with pytest.raises(GiselError, match="needs a Liberty file"):
        verilog.model(cells.get("gisel_inv_1"), None)


def test_verilog_refuses_strange_function():
    from gisel.tech import GiselError
    print("refusing a function with characters outside Liberty's")
    with pytest.raises(GiselError):
        verilog.expression("A + B")
