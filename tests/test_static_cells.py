"""NAND2, buffer and tie cells"""

import subprocess
from pathlib import Path

import pytest

from gisel import cells, tech
from gisel.characterise import include
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import GiselError
from gisel.views import spice

CORNER = SPEC_CORNERS[TYPICAL]


def table(name: str) -> list[tuple]:
    """(name, model, w, fingers, drain, gate, source, body) of every device of a cell."""
    return [(d.name, d.model.split("__")[1], d.w, d.fingers, d.drain, d.gate, d.source, d.body)
            for d in cells.get(name).devices]


# cell plans

@pytest.mark.parametrize("drive, stacks", [(1, 1), (2, 2)])
def test_nand2_devices(drive, stacks):
    found = table(f"gisel_nand2_{drive}")
    print(f"gisel_nand2_{drive}: {len(found)} devices")
    for row in found:
        print("  " + " ".join(map(str, row)))
    nfets = [row for row in found if row[1] == "nfet_g5v0d10v5"]
    pfets = [row for row in found if row[1] == "pfet_g5v0d10v5"]
    assert len(nfets) == 2 * stacks and len(pfets) == 2
    for k in range(stacks):
        assert (f"MNA{k}", "nfet_g5v0d10v5", 0.75, 1, "Y", "A", f"N{k}", "VNB") in found
        assert (f"MNB{k}", "nfet_g5v0d10v5", 0.75, 1, f"N{k}", "B", "VGND", "VNB") in found
    assert ("MPA", "pfet_g5v0d10v5", 1.5, stacks, "Y", "A", "VPWR", "VPB") in found
    assert ("MPB", "pfet_g5v0d10v5", 1.5, stacks, "Y", "B", "VPWR", "VPB") in found

    # drive 2 doubles both the series stacks and the pfets of drive 1
    for gate in ("A", "B"):
        assert sum(row[2] * row[3] for row in pfets if row[5] == gate) == pytest.approx(1.5 * drive)


@pytest.mark.parametrize("drive", [1, 2])
def test_nand2_a_next_to_y(drive):
    from gisel.cells import nand2
    plan = cells.get(f"gisel_nand2_{drive}")
    gates, nfet, pfet = nand2.columns(nand2.DRIVES[drive])
    print(f"gisel_nand2_{drive}: gates {gates}, nfet nodes {nfet}, pfet nodes {pfet}")

    # in the plan, A drains into Y and B sources from VGND
    for device in plan.devices:
        if device.name.startswith("MNA"):
            assert device.drain == "Y" and device.source.startswith("N"), device.name
        if device.name.startswith("MNB"):
            assert device.source == "VGND" and device.drain.startswith("N"), device.name

    # in the drawn strip, every A gate has Y on one side and every B gate VGND
    for k, gate in enumerate(gates):
        sides = {nfet[k], nfet[k + 1]}
        assert ("Y" if gate == "A" else "VGND") in sides, (k, gate, sides)
        assert pfet[k] != pfet[k + 1] and "Y" in {pfet[k], pfet[k + 1]}, (k, gate)


@pytest.mark.parametrize("drive, first", [(1, (0.42, 0.84)), (2, (0.42, 0.84)), (4, (0.75, 1.5))])
def test_buffer_devices(drive, first):
    found = table(f"gisel_buf_{drive}")
    print(f"gisel_buf_{drive}: " + "; ".join(" ".join(map(str, row)) for row in found))
    assert found == [("MNI", "nfet_g5v0d10v5", first[0], 1, "AN", "A", "VGND", "VNB"),
                     ("MPI", "pfet_g5v0d10v5", first[1], 1, "AN", "A", "VPWR", "VPB"),
                     ("MNO", "nfet_g5v0d10v5", 0.75, drive, "X", "AN", "VGND", "VNB"),
                     ("MPO", "pfet_g5v0d10v5", 1.5, drive, "X", "AN", "VPWR", "VPB")]


@pytest.mark.parametrize("drive, pitches", [(1, [960]), (2, [960, 960]), (4, [960, 780, 780, 780])])
def test_buffer_gate_pitches(drive, pitches):
    from gisel.cells import buf
    xs = buf.gate_xs(drive)
    found = [b - a for a, b in zip(xs, xs[1:])]
    print(f"gisel_buf_{drive}: gates at {xs} nm, pitches {found} nm")
    assert found == pitches


def test_contacted_pitch_is_the_tightest_legal_one():
    from gisel.cells import layout
    from gisel.cells.plan import Canvas
    pitch = layout.contacted_pitch(500)
    print(f"contacted pitch of 0.5 um gates: {pitch} nm")
    assert pitch == 780
    layout.strip(Canvas("pitch_ok", 4800), tech.NFET, 0.75, 0.5, [720, 720 + pitch], ["VGND", "X", "VGND"])
    with pytest.raises(GiselError, match="no room for a contact"):
        layout.strip(Canvas("pitch_short", 4800), tech.NFET, 0.75, 0.5, [720, 720 + pitch - 5], ["VGND", "X", "VGND"])


@pytest.mark.parametrize("name, output, inner", [("gisel_tiehi_1", "HI", "LN"), ("gisel_tielo_1", "LO", "HN")])
def test_tie_devices(name, output, inner):
    found = table(name)
    plan = cells.get(name)
    print(f"{name}: " + "; ".join(" ".join(map(str, row)) for row in found))
    assert [port.name for port in plan.ports] == [output, "VGND", "VNB", "VPB", "VPWR"]
    assert plan.inputs == []
    nfet, pfet = found
    assert nfet[:2] == ("MN", "nfet_g5v0d10v5") and pfet[:2] == ("MP", "pfet_g5v0d10v5")
    assert nfet[6] == "VGND" and pfet[6] == "VPWR"

    # each gate is held by the other device's drain, never by a rail or the pin's own device
    assert nfet[5] == pfet[4] and pfet[5] == nfet[4]
    assert {nfet[4], pfet[4]} == {output, inner}
    assert plan.functions == {output: "1" if output == "HI" else "0"}


@pytest.mark.parametrize("name", ["gisel_nand2_3", "gisel_nand2_4", "gisel_buf_3", "gisel_buf_8", "gisel_tiehi_2",
                                  "gisel_tielo_0"])
def test_unsupported_drive_refused(name):
    family = name.rsplit("_", 1)[0]
    print(f"asking for {name}")
    with pytest.raises(GiselError, match=rf"{family} has no drive \d+; (drives are|the only drive is) "):
        cells.get(name)


@pytest.mark.parametrize("name, sites", [("gisel_nand2_1", 5), ("gisel_nand2_2", 9), ("gisel_buf_1", 5),
                                         ("gisel_buf_2", 7), ("gisel_buf_4", 10), ("gisel_tiehi_1", 3),
                                         ("gisel_tielo_1", 3)])
def test_widths(name, sites):
    plan = cells.get(name)
    print(f"{name}: {plan.sites} sites, {plan.width} um")
    assert plan.sites == sites


# tie cells in ngspice

def tie_deck(name: str, folder: Path, analysis: list[str], transient: bool) -> dict[str, float]:
    """Run the tie cell's schematic with the typical model include, returning the output's last value."""
    plan = cells.get(name)
    models = include.write(CORNER.process, folder)
    netlist = folder / f"{name}.spice"
    netlist.write_text(spice.schematic(plan))
    output = plan.outputs[0].name.lower()
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        f"* {name} against its rail",
        f".include {models}",
        f".temp {CORNER.temp:g}",
        f".include {netlist}",
        f"xdut {output} 0 0 vdd vdd {name}",
        f"cload {output} 0 10f",
        *analysis,
        ".control",
        "set num_threads=1",
        "run",
        f"let level = v({output})[length(v({output})) - 1]" if transient else f"let level = v({output})",
        "print level > values.txt",
        "quit",
        ".endc",
        ".end",
        ""]))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120, check=True)
    values = {}
    for line in (folder / "values.txt").read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    if "level" not in values:
        raise AssertionError(f"{name}: ngspice printed no level")
    return values


@pytest.mark.parametrize("name, rail", [("gisel_tiehi_1", 1), ("gisel_tielo_1", 0)])
def test_tie_output_at_its_rail(tmp_path, name, rail):
    values = tie_deck(name, tmp_path, [f"vdd vdd 0 {CORNER.vdd:g}", ".op"], transient=False)
    print(f"{name} at {CORNER.vdd:g} V: output {values['level']:.6f} V, its rail at {rail * CORNER.vdd:g} V")
    assert abs(values["level"] - rail * CORNER.vdd) < 1e-3 * CORNER.vdd


@pytest.mark.parametrize("name, rail", [("gisel_tiehi_1", 1), ("gisel_tielo_1", 0)])
def test_tie_output_through_power_up(tmp_path, name, rail):
    ramp = [f"vdd vdd 0 pwl(0 0 1u {CORNER.vdd:g})", ".tran 1n 2u uic"]
    values = tie_deck(name, tmp_path, ramp, transient=True)
    print(f"{name}: output {values['level']:.6f} V 1 us after a 1 us supply ramp from 0 V")
    assert abs(values["level"] - rail * CORNER.vdd) < 0.01 * CORNER.vdd


# leakage at the solver's resolution

def tie_leakage(folder: Path, nanowatts: float) -> float:
    """The tie-high cell's leakage figure when its VPB source reads the current of `nanowatts`."""
    from gisel.characterise import deck as decks
    from gisel.characterise import flow
    plan = cells.get("gisel_tiehi_1")
    (folder / f"{plan.name}.spice").write_text(spice.schematic(plan))
    job = flow.task(plan, CORNER, folder, folder / "models.spice")
    deck, expected = flow.leakage_deck(job)
    runs = {key: {name: 0.0 for name in names} for key, names in expected.items()}
    runs["0"][decks.current_name(deck, "VPB")] = -nanowatts * 1e-9 / CORNER.vdd
    (state, power), = flow.leakage(job, deck, runs)
    return power


@pytest.mark.parametrize("share, kept", [(-1.01, None), (-0.99, 0.0), (0.99, 0.0), (1.01, 1.01)])
def test_leakage_at_the_resolution(tmp_path, share, kept):
    from gisel.characterise import flow
    nanowatts = share * flow.LEAKAGE_RESOLUTION_NW
    print(f"a leakage of {nanowatts:.3g} nW against the resolution of {flow.LEAKAGE_RESOLUTION_NW:g} nW")
    if kept is None:
        with pytest.raises(GiselError, match="the supplies take up"):
            tie_leakage(tmp_path, nanowatts)
    else:
        assert tie_leakage(tmp_path, nanowatts) == pytest.approx(kept * flow.LEAKAGE_RESOLUTION_NW, abs=1e-12)


def test_leakage_with_a_missing_current_fails(tmp_path):
    from gisel.characterise import deck as decks
    from gisel.characterise import flow
    plan = cells.get("gisel_tiehi_1")
    (tmp_path / f"{plan.name}.spice").write_text(spice.schematic(plan))
    job = flow.task(plan, CORNER, tmp_path, tmp_path / "models.spice")
    deck, expected = flow.leakage_deck(job)
    runs = {key: {name: 0.0 for name in names if name != decks.current_name(deck, "VPWR")}
            for key, names in expected.items()}
    print("reading a leakage run that lacks the VPWR current")
    with pytest.raises(KeyError):
        flow.leakage(job, deck, runs)


# the strip generator's refusals

def test_strip_refuses_a_wrong_node_count():
    from gisel.cells import layout
    from gisel.cells.plan import Canvas
    canvas = Canvas("strip_nodes", 4800)
    print("a strip of two gates given two nodes")
    with pytest.raises(GiselError, match="a strip of 2 gates has 3 nodes, not 2"):
        layout.strip(canvas, tech.NFET, 0.75, 0.5, [720, 1680], ["VGND", "Y"])


@pytest.mark.parametrize("pitch, floating, accepted", [(780, (), True), (775, (), False), (775, ("N0",), True)])
def test_strip_contact_room_between_gates(pitch, floating, accepted):
    from gisel.cells import layout
    from gisel.cells.plan import Canvas
    canvas = Canvas("strip_room", 4800)
    print(f"gates {pitch} nm apart, floating nodes {floating or 'none'}: {'accepted' if accepted else 'refused'}")
    gates = [720, 720 + pitch]
    if accepted:
        drawn = layout.strip(canvas, tech.NFET, 0.75, 0.5, gates, ["VGND", "N0", "Y"], floating)
        assert (1 in drawn.spans) == (not floating)
    else:
        with pytest.raises(GiselError, match="no room for a contact"):
            layout.strip(canvas, tech.NFET, 0.75, 0.5, gates, ["VGND", "N0", "Y"], floating)


def test_strip_refuses_a_finger_wider_than_its_row():
    from gisel.cells import layout
    from gisel.cells.plan import Canvas
    canvas = Canvas("strip_wide", 4800)
    print("an nfet finger of 0.8 um in a row of 0.75 um")
    with pytest.raises(GiselError, match="wider than the template's device row"):
        layout.strip(canvas, tech.NFET, 0.8, 0.5, [720], ["VGND", "Y"])


# diffusion strips of two widths

def step_strip(widths: list[float], pitch: int):
    """Draw a strip of two gates, returning the canvas, the strip and every diffusion box drawn."""
    from gisel.cells import layout
    from gisel.cells.plan import Canvas
    canvas = Canvas("strip_step", 4800)
    boxes = []
    draw_box = canvas.box

    def box(layer, x0, y0, x1, y1, net=None):
        if layer == tech.LAYER.DIFF:
            boxes.append((x0, y0, x1, y1))
        draw_box(layer, x0, y0, x1, y1, net)

    canvas.box = box
    drawn = layout.strip(canvas, tech.NFET, widths, 0.5, [720, 720 + pitch], ["AN", "VGND", "X"])
    return canvas, drawn, boxes


@pytest.mark.parametrize("widths", [[0.42, 0.75], [0.75, 0.42]])
def test_strip_steps_down_away_from_the_wider_gate(widths):
    from gisel import device
    canvas, drawn, boxes = step_strip(widths, 960)
    print(f"widths {widths}: diffusion boxes {boxes}")
    wide = max(boxes, key=lambda box: box[3] - box[1])
    narrow = min(boxes, key=lambda box: box[3] - box[1])
    wide_gate = drawn.gates[widths.index(0.75)]
    narrow_gate = drawn.gates[widths.index(0.42)]

    # the wide diffusion reaches one end extension past its gate towards the narrow one, and no further
    reach = abs((wide[0] if narrow_gate < wide_gate else wide[2]) - wide_gate) - 250
    assert reach == device.end_extension()
    assert narrow[3] - narrow[1] == 420 and wide[3] - wide[1] == 750

    # the shared node takes the contacts of the narrower width, and its area counts the step
    assert drawn.spans[1][1] <= drawn.y0 + 420
    assert canvas.diffusion_nm2["VGND"] == 460 * 420 + device.end_extension() * (750 - 420)


@pytest.mark.parametrize("widths", [[0.42, 0.75], [0.75, 0.42]])
def test_strip_refuses_a_step_under_poly_spacing(widths):
    from gisel import device
    from gisel.tech import rule
    room = device.end_extension() + rule("poly.4")
    print(f"widths {widths}: a node just wide enough for the step, and one 5 nm short")
    step_strip(widths, 500 + room)
    with pytest.raises(GiselError, match="under poly.4"):
        step_strip(widths, 500 + room - 5)


def test_strip_refuses_a_wrong_width_count():
    print("a strip of two gates given three widths")
    with pytest.raises(GiselError, match="a strip of 2 gates has 3 widths"):
        step_strip([0.42, 0.75, 0.75], 960)


# NAND2 figures of the committed typical Liberty

@pytest.mark.parametrize("name", ["gisel_nand2_1", "gisel_nand2_2"])
def test_nand2_falls_no_slower_from_a(name):
    from gisel import grid as grids
    from gisel.views import liberty
    path = Path(__file__).resolve().parents[1] / "lib" / f"{liberty.library_name(TYPICAL)}.lib"
    view = liberty.load(path).cells[name]
    falls = {}

    # The input next to Y falls faster at fast input slews, and the one next to VGND at slow ones, whose device
    # turns on with its source already at VGND, so the point is the fast slew of the review's comparison.
    i, j = grids.SLEWS_NS.index(0.1), grids.STATED[1]
    for timing in view.timings:
        table = timing.tables["cell_fall"]
        falls[timing.related] = table.values[i][j]
        point = (table.slews[i], table.loads[j])
    print(f"{name} in {path.name} at {point[0]:g} ns and {point[1]:g} fF: fall from A {falls['A'] * 1000:.1f} ps, "
          f"from B {falls['B'] * 1000:.1f} ps")
    assert set(falls) == {"A", "B"}
    assert falls["A"] <= falls["B"]
