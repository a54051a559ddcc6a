"""Full adder"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from gisel import cells, logic, template
from gisel.cells import fa
from gisel.characterise import include
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.figures import ArcFigures, CellFigures, LibraryFigures, PinFigures
from gisel.tech import GiselError
from gisel.views import liberty, spice, verilog
from test_clocked import simulate, table

ROOT = Path(__file__).resolve().parents[1]
CELL = "gisel_fa_1"
PLAN = cells.get(CELL)
CORNER = SPEC_CORNERS[TYPICAL]
INPUTS = ["A", "B", "CI"]
SUPPLIES = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))

# nets of each pfet against those of its nfet
MIRROR = {"VGND": "VPWR", "NG": "PG", "NC": "PC", "NT1": "PT1", "NT2": "PT2", "NS": "PS"}

# (nfet W, pfet W) by device name
WIDTHS = ((r"MNG[AB]|MNC[IAB]", (0.75, 1.5)), (r"MNT[ABC]|MNS[NABC]", (0.42, 0.84)), (r"MNCO|MNSO", (0.75, 1.5)))

# every path from the carry node to ground through the carry mirror
CARRY_PATHS = {("MNGB", "MNGA"), ("MNCI", "MNCA"), ("MNCI", "MNCB")}

# weak tie of the carry and sum nodes, far above a conducting path and far below leakage
WEAK_OHMS = 100e6


def total(state: dict[str, int]) -> int:
    return state["A"] + state["B"] + state["CI"]


# devices

def test_devices_mirror_and_widths():
    devices = {device.name: device for device in PLAN.devices}
    nfets = [device for device in PLAN.devices if device.model.endswith("nfet_g5v0d10v5")]
    pfets = [device for device in PLAN.devices if device.model.endswith("pfet_g5v0d10v5")]
    print(f"{CELL}: {len(PLAN.devices)} devices, {len(nfets)} nfets and {len(pfets)} pfets")
    assert len(PLAN.devices) == len(devices) == 28
    assert len(nfets) == len(pfets) == 14
    assert all(device.name.startswith("MN") for device in nfets)
    assert all(device.name.startswith("MP") for device in pfets)
    assert fa.PFET_NETS == MIRROR

    # each pfet on its nfet's gate with mirrored nets
    for nfet in nfets:
        pfet = devices["MP" + nfet.name[2:]]
        (nfet_w, pfet_w), = [widths for pattern, widths in WIDTHS if re.fullmatch(pattern, nfet.name)]
        print(f"  {nfet.name} {nfet.drain} {nfet.gate} {nfet.source} w={nfet.w:g} / {pfet.name} {pfet.drain} "
              f"{pfet.gate} {pfet.source} w={pfet.w:g}")
        assert pfet.gate == nfet.gate
        assert pfet.drain == MIRROR.get(nfet.drain, nfet.drain)
        assert pfet.source == MIRROR.get(nfet.source, nfet.source)
        assert (nfet.body, pfet.body) == ("VNB", "VPB")
        assert (nfet.w, pfet.w) == (nfet_w, pfet_w)
        for device in (nfet, pfet):
            assert (device.l, device.fingers) == (0.5, 1)

    # the CI devices sit next to the output nodes
    assert devices["MNCI"].drain == "CON" and devices["MNCI"].gate == "CI"
    assert devices["MNTC"].drain == "SN" and devices["MNTC"].gate == "CI"


def test_carry_stack_depth():
    carry = [device for device in PLAN.devices if re.fullmatch(r"MNG[AB]|MNC[IAB]", device.name)]
    assert len(carry) == 5

    # walk every simple path from CON to VGND
    paths = []
    stack = [("CON", (), {"CON"})]
    while stack:
        node, names, seen = stack.pop()
        if node == "VGND":
            paths.append(names)
            continue
        for device in carry:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in seen:
                    stack.append((there, names + (device.name,), seen | {there}))
    for path in sorted(paths):
        print(f"CON to VGND through {' and '.join(path)}")
    assert paths and max(len(path) for path in paths) <= 2
    assert set(paths) == CARRY_PATHS and len(paths) == len(CARRY_PATHS)


# functions and arcs

def test_functions_are_the_sum():
    sum_of, carry_of = logic.Expression(PLAN.functions["SUM"]), logic.Expression(PLAN.functions["COUT"])
    assert set(PLAN.functions) == {"SUM", "COUT"}
    for state in logic.states(INPUTS):
        print(f"  A={state['A']} B={state['B']} CI={state['CI']}: SUM {sum_of(state)} COUT {carry_of(state)}")
        assert sum_of(state) == total(state) % 2
        assert carry_of(state) == total(state) // 2


def test_arcs_and_side_states():
    found = {(arc.related, arc.pin): arc for arc in logic.arcs(PLAN.functions, INPUTS)}
    for (related, pin), arc in found.items():
        print(f"{related} to {pin}: {arc.sense}, {len(arc.states)} side states")
    assert len(found) == 6
    assert set(found) == {(related, pin) for related in INPUTS for pin in ("SUM", "COUT")}
    for related in INPUTS:
        side = [name for name in INPUTS if name != related]
        every = {tuple(sorted(state.items())) for state in logic.states(side)}
        assert found[(related, "SUM")].sense == "non_unate"
        assert set(found[(related, "SUM")].states) == every and len(found[(related, "SUM")].states) == 4
        assert found[(related, "COUT")].sense == "positive_unate"
        differing = {state for state in every if len({value for _, value in state}) == 2}
        assert set(found[(related, "COUT")].states) == differing and len(found[(related, "COUT")].states) == 2


# Verilog model

def adder_figures() -> CellFigures:
    """The adder with arcs whose stated entries tell the arc and the edge apart."""
    pins = [PinFigures(name, "input", rise_capacitance=2.0 + index, fall_capacitance=2.1 + index, max_transition=2.0)
            for index, name in enumerate(INPUTS)]
    pins += [PinFigures(port.name, "output", function=PLAN.functions[port.name], max_capacitance=80.0)
             for port in PLAN.outputs]
    arcs = []
    for index, arc in enumerate(logic.arcs(PLAN.functions, INPUTS)):
        offset = index / 1000
        arcs.append(ArcFigures(arc.related, arc.pin, arc.sense, tuple(logic.when(state) for state in arc.states),
                               table(1.0 + offset), table(0.5 + offset), table(0.3), table(0.2), table(0.1),
                               table(0.1)))
    return CellFigures(CELL, PLAN.width * template.ROW_HEIGHT, SUPPLIES, tuple(pins), tuple(arcs),
                       (("!A&!B&!CI", 0.01),))


def test_verilog_truth_table(tmp_path):
    path = tmp_path / "typical.lib"
    path.write_text(liberty.write(LibraryFigures(CORNER, [adder_figures()])))
    model = verilog.model(PLAN, liberty.load(path))
    print("\n".join(line for line in model.splitlines() if "assign" in line or "=>" in line))
    for index, arc in enumerate(logic.arcs(PLAN.functions, INPUTS)):
        offset = index / 1000
        assert f"({arc.related} => {arc.pin}) = ({1.22 + offset:.3f}, {0.72 + offset:.3f});" in model

    # drive the eight states through iverilog
    states = logic.states(INPUTS)
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg A, B, CI;", "    wire SUM, COUT;",
             f"    {CELL} dut (.A(A), .B(B), .CI(CI), .SUM(SUM), .COUT(COUT));", "    initial begin"]
    for state in states:
        lines += [f"        A = 1'b{state['A']}; B = 1'b{state['B']}; CI = 1'b{state['CI']};",
                  "        #5 $display(\"state %b%b%b %b %b\", A, B, CI, SUM, COUT);"]
    lines += ["        $finish;", "    end", "endmodule"]
    output = simulate(model, lines, tmp_path)
    found = re.findall(r"^state ([01]{3}) ([01xz]) ([01xz])$", output, re.M)
    print(f"{len(states)} states simulated, {len(found)} lines read")
    assert len(found) == len(states)
    for state, (inputs, sum_bit, carry_bit) in zip(states, found):
        assert inputs == f"{state['A']}{state['B']}{state['CI']}"
        assert (sum_bit, carry_bit) == (str(total(state) % 2), str(total(state) // 2)), state


# transistor schematic in ngspice

def read_levels(path: Path, names: list[str]) -> dict[str, float]:
    """Every named level that ngspice printed, refusing a missing name or a line that does not parse."""
    if not path.is_file():
        raise AssertionError(f"ngspice wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise AssertionError(f"{path.name}: unparsed line '{line}'")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise AssertionError(f"{path.name} lacks {', '.join(missing)}")
    return values


@pytest.mark.parametrize("text, words", [("sum_0 = 3.0\n", "lacks cout_0"),
                                         ("sum_0 = 3.0\ncout_0 = 0.0x\n", "could not convert"),
                                         ("sum_0 = 3.0\ncout_0 0.0\n", "unparsed line"), (None, "wrote no")])
def test_levels_reader_refuses_bad_output(tmp_path, text, words):
    path = tmp_path / "values.txt"
    if text is not None:
        path.write_text(text)
    print(f"reading {text!r}")
    with pytest.raises((AssertionError, ValueError), match=words):
        read_levels(path, ["sum_0", "cout_0"])


def pulled(schematic: str, rail: str) -> str:
    """The schematic as a cell of its own whose carry and sum nodes are tied weakly to `rail`."""
    name = f"{CELL}_{rail.lower()}"
    lines = []
    for line in schematic.splitlines():
        if line.startswith(f".ends {CELL}"):
            lines += [f"RWEAKCON CON {rail} {WEAK_OHMS:g}", f"RWEAKSN SN {rail} {WEAK_OHMS:g}", f".ends {name}"]
        else:
            lines.append(line.replace(f".subckt {CELL} ", f".subckt {name} "))
    assert f".ends {name}" in lines
    return "\n".join(lines) + "\n"


def test_schematic_levels_in_ngspice(tmp_path):
    states = logic.states(INPUTS)
    models = include.write(CORNER.process, tmp_path)
    ports = [port.name for port in PLAN.ports]
    assert ports == ["A", "B", "CI", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]

    # Run the schematic as written and two copies with CON and SN tied weakly to either rail. A node that no
    # device drives in some state settles on leakage in a DC point and can read right, but it follows the tie.
    schematic = spice.schematic(PLAN)
    variants = {"as written": CELL, "tied up": f"{CELL}_vpwr", "tied down": f"{CELL}_vgnd"}
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(schematic + pulled(schematic, "VPWR") + pulled(schematic, "VGND"))

    # one deck for each variant, with an instance for each state and its own input sources
    names = [f"{output}_{k}" for k in range(len(states)) for output in ("cout", "sum")]
    for subcircuit in variants.values():
        lines = [f"* {subcircuit} at its eight input states", f".include {models}", f".temp {CORNER.temp:g}",
                 f".include {netlist}", f"vdd vdd 0 {CORNER.vdd:g}"]
        for k, state in enumerate(states):
            lines += [f"v{pin.lower()}{k} {pin.lower()}{k} 0 {state[pin] * CORNER.vdd:g}" for pin in INPUTS]
            lines.append(f"x{k} a{k} b{k} ci{k} 0 0 vdd vdd cout{k} sum{k} {subcircuit}")
        lines += [".op", ".control", "set num_threads=1", "run"]
        lines += [f"let {name} = v({name.replace('_', '')})" for name in names]
        lines += [f"print {' '.join(names)} > values_{subcircuit}.txt", "quit", ".endc", ".end", ""]
        (tmp_path / f"{subcircuit}.sp").write_text("\n".join(lines))

    # run the three decks at once
    def run(subcircuit: str) -> dict[str, float]:
        print(f"running {subcircuit}.sp")
        subprocess.run(["ngspice", "-b", f"{subcircuit}.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, check=True)
        return read_levels(tmp_path / f"values_{subcircuit}.txt", names)

    with ThreadPoolExecutor(len(variants)) as executor:
        values = dict(zip(variants, executor.map(run, variants.values())))

    # compare both outputs with their rails
    for k, state in enumerate(states):
        sum_level, carry_level = (total(state) % 2) * CORNER.vdd, (total(state) // 2) * CORNER.vdd
        for variant, levels in values.items():
            print(f"  A={state['A']} B={state['B']} CI={state['CI']} {variant}: SUM {levels[f'sum_{k}']:.4f} V "
                  f"(rail {sum_level:g}), COUT {levels[f'cout_{k}']:.4f} V (rail {carry_level:g})")
            assert abs(levels[f"sum_{k}"] - sum_level) < 0.01 * CORNER.vdd, (state, variant)
            assert abs(levels[f"cout_{k}"] - carry_level) < 0.01 * CORNER.vdd, (state, variant)


# committed Liberty

@pytest.mark.parametrize("corner", list(SPEC_CORNERS))
def test_committed_liberty_arcs(corner):
    committed = sorted(path.name for path in (ROOT / "lib").glob("gisel__*.lib"))
    assert committed == sorted(f"{liberty.library_name(name)}.lib" for name in SPEC_CORNERS)
    path = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
    print(f"reading {path.name}")
    library = liberty.load(path)
    assert CELL in library.cells, f"{path.name} has no {CELL}"
    view = library.cells[CELL]
    found = {}
    for timing in view.timings:
        found.setdefault((timing.related, timing.pin), []).append(timing.sense)
    for (related, pin), senses in sorted(found.items()):
        print(f"  {related} to {pin}: {', '.join(senses)}")
    expected = {(arc.related, arc.pin): [arc.sense] for arc in logic.arcs(PLAN.functions, INPUTS)}
    assert found == expected
    print(f"  input capacitances {view.capacitance} fF")
    assert set(view.capacitance) == set(INPUTS)
    assert all(value > 0 for value in view.capacitance.values())


# refusals

@pytest.mark.parametrize("name", ["gisel_fa_2", "gisel_fa_0"])
def test_other_drives_refused(name):
    print(f"asking for {name}")
    with pytest.raises(GiselError, match="gisel_fa has no drive"):
        cells.get(name)


def test_chain_refuses_a_strip_that_shares_no_node():
    print("chaining MNCO and MNTB, which share no node")
    with pytest.raises(GiselError, match="shares no node"):
        fa.chain(("MNCO", "MNTB"))


@pytest.mark.parametrize("strip", [("MNGA", "MNTA"), ("MNTA", "MNGA")])
def test_draw_refuses_a_strip_of_two_widths(monkeypatch, strip):
    print(f"drawing with a strip of {' and '.join(strip)}, which share VGND")
    assert fa.chain(strip)
    monkeypatch.setattr(fa, "STRIPS", (("MNCO",), strip))
    with pytest.raises(GiselError, match="two widths"):
        PLAN.layout()


# width

def test_width():
    print(f"{CELL}: {PLAN.sites} sites, {PLAN.width} um")
    assert PLAN.sites == 31
    assert PLAN.layout().width_nm == PLAN.width_nm
    with pytest.raises(GiselError, match="need more than 30 sites"):
        replace(PLAN, sites=30).layout()


# user guide

def test_user_guide_delays_are_the_committed_ones():
    from gisel import datasheet, grid
    from test_user_guide import GUIDE, numbers, read_table
    slew, load = (grid.SLEWS_NS[grid.STATED[0]], grid.LOADS_FF[grid.STATED[1]])
    title = f"Full adder delays at input slew {slew:g} ns and load {load:g} fF, rise / fall (ps)"
    rows = read_table(GUIDE.read_text(), title, 4)
    figures = {(row.corner, row.arc): row for row in datasheet.figures(CELL, datasheet.load_libraries(ROOT / "lib"))}
    print(f"comparing the {len(rows)} rows of '{title}' with the committed Liberty files")
    assert len(rows) == 4
    for arc, cells_by_corner in rows.items():
        for corner, text in zip(SPEC_CORNERS, cells_by_corner):
            row = figures[(corner, arc)]
            assert (row.slew, row.load) == (slew, load)
            assert numbers(text) == [pytest.approx(row.rise * 1000, abs=0.06), pytest.approx(row.fall * 1000, abs=0.06)]
