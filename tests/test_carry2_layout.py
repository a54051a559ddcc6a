"""Carry stage layout"""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from gisel import build, cells, template
from gisel.cells import carry2, carry2_layout
from gisel.tech import LAYER, GiselError, rule
from gisel.views import lef


ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    print("drawing gisel_carry2_1")
    plan = cells.get("gisel_carry2_1")
    canvas = plan.layout()
    path = tmp_path_factory.mktemp("carry") / "carry.gds"
    canvas.component.write_gds(path, with_metadata=False)
    layout = kdb.Layout()
    layout.read(str(path))
    return plan, canvas, layout


def region(layout: kdb.Layout, layer) -> kdb.Region:
    index = layout.layer(*layer)
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def mirrored(shapes: kdb.Region, width: int) -> kdb.Region:
    return shapes.transformed(kdb.Trans(kdb.Trans.M90, width, 0)).merged()


def test_fits_between_taps():
    plan = cells.get("gisel_carry2_1")
    print(f"{plan.name}: {plan.sites} sites")
    assert plan.sites <= template.TAP_PITCH_SITES - template.TAP_SITES


@pytest.mark.parametrize("layer", ["DIFF", "POLY", "LICON1", "NPC", "LI1", "NWELL", "HVI"])
def test_halves_are_mirror_images(drawn, layer):
    plan, canvas, layout = drawn
    shapes = region(layout, getattr(LAYER, layer))
    print(f"comparing {layer} with its mirror image")
    assert (shapes ^ mirrored(shapes, canvas.width_nm)).is_empty()


@pytest.mark.parametrize("layer", ["MET1", "MCON", "MET2", "VIA"])
def test_wiring_differs_only_at_the_latch_crossing(drawn, layer):
    plan, canvas, layout = drawn
    shapes = region(layout, getattr(LAYER, layer))
    centre = canvas.width_nm // 2
    window = kdb.Region(kdb.Box(centre - 1000, -1000, centre + 1000, 5000))
    difference = (shapes ^ mirrored(shapes, canvas.width_nm)) - window
    print(f"{layer}: {difference.count()} differences outside the crossing")
    assert difference.is_empty()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory) -> Path:
    """gisel_carry2_1 drawn and extracted afresh, as make extract does it."""
    folder = tmp_path_factory.mktemp("extract")
    print("building gisel_carry2_1 and extracting it with signoff extract")
    binary = shutil.which("signoff")
    assert binary, "the signoff command is not on PATH"
    (folder / "signoff").mkdir()
    for name in ("gisel.toml", "gisel.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    assert build.main(["--out", str(folder / "build"), "--cells", "gisel_carry2_1"]) == 0
    result = subprocess.run([binary, "extract", "signoff/gisel.toml", "gisel_carry2_1"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "extracted" / "gisel_carry2_1.spice"


def wiring(path: Path) -> dict[tuple[str, str], float]:
    """Extracted capacitance in fF between each pair of nets."""
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C"):
            match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)[fF]?", fields[3])
            assert match, line
            pair = tuple(sorted(fields[1:3]))
            found[pair] = found.get(pair, 0.0) + float(match.group(1)) * scale[match.group(2).lower()]
    assert found, f"{path} holds no capacitance"
    return found


def total(caps: dict, net: str) -> float:
    return sum(value for pair, value in caps.items() if net in pair)


@pytest.mark.parametrize("pair", [("q", "qn"), ("xn", "xp"), ("qb", "qnb")])
def test_sides_carry_equal_wiring(extracted, pair):
    caps = wiring(extracted)
    first, second = (total(caps, net) for net in pair)
    print(f"extracted wiring: {pair[0]} {first:.3f} fF, {pair[1]} {second:.3f} fF")
    assert first > 0.5 and second > 0.5
    assert abs(first - second) <= 0.05 * max(first, second)


def test_clock_and_tail_couple_equally_to_both_latch_nodes(extracted):
    caps = wiring(extracted)
    for other in ("CLK", "t"):
        to_q, to_qn = (caps.get(tuple(sorted((net, other))), 0.0) for net in ("q", "qn"))
        print(f"{other}: to q {to_q:.4f} fF, to qn {to_qn:.4f} fF")
        assert abs(to_q - to_qn) <= 0.03 + 0.15 * max(to_q, to_qn)


def pin_rects(text: str, name: str) -> list[tuple[float, ...]]:
    block = re.search(rf"PIN {name}\n(.*?)END {name}\n", text, re.S).group(1)
    return [tuple(map(float, found)) for found in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", block)]


def obstructions(text: str, layer: str) -> list[tuple[float, ...]]:
    block = re.search(r"\n  OBS\n(.*?)\n  END\n", text, re.S).group(1)
    rects, current = [], None
    for line in block.splitlines():
        found = re.match(r"\s*LAYER (\S+) ;", line)
        if found:
            current = found.group(1)
        elif current == layer:
            rects.append(tuple(map(float, re.findall(r"[\d.]+", line))))
    return rects


def access_tracks(pin: tuple[float, ...], blocked: list[tuple[float, ...]]) -> list[int]:
    """met1 signal tracks on which a via landing at the pin's li1 track keeps its spacing to OBS."""
    x0, y0, x1, y1 = pin
    pitch, offset = template.TRACKS["li1"].pitch, template.TRACKS["li1"].offset
    grid = [round(offset + k * pitch, 3) for k in range(200) if x0 - 1e-6 <= offset + k * pitch - 0.085
            and offset + k * pitch + 0.085 <= x1 + 1e-6]
    found = []
    for track in template.MET1_SIGNAL_TRACKS:
        y = template.met1_track_y(track)
        if not (y0 <= y - 0.085 and y + 0.085 <= y1):
            continue
        for x in grid:
            pad = (x - 0.145, y - 0.115, x + 0.145, y + 0.115)
            space = rule("m1.2") / 1000 - 1e-6
            if all(pad[2] + space <= b[0] or b[2] + space <= pad[0] or pad[3] + space <= b[1]
                   or b[3] + space <= pad[1] for b in blocked):
                found.append(track)
                break
    return found


def test_signal_pins_on_grid_and_reachable(drawn):
    plan, canvas, layout = drawn
    text = lef.macro(plan, canvas)
    blocked = obstructions(text, "met1")
    for port in plan.ports:
        if port.use not in ("signal", "clock"):
            continue
        reachable = sorted({track for pin in pin_rects(text, port.name) for track in access_tracks(pin, blocked)})
        print(f"{port.name}: met1 tracks {reachable}")
        assert len(reachable) >= 2, port.name


def test_lef_blocks_routing_over_and_beside_the_latch(drawn):
    plan, canvas, layout = drawn
    text = lef.macro(plan, canvas)
    latch = [shape.rect for shape in canvas.shapes if shape.net in ("Q", "QN") and shape.layer == "met1"]
    low, high = min(r[0] for r in latch) / 1000, max(r[2] for r in latch) / 1000
    for layer, tracks in (("met1", (3, 4, 5, 6)), ("met2", None)):
        blocked = obstructions(text, layer)
        ys = [template.met1_track_y(t) for t in tracks] if tracks else [0.5, 2.0, 3.5]
        for y in ys:
            covered = [b for b in blocked if b[1] <= y <= b[3] and b[0] <= low and high <= b[2]]
            print(f"{layer} at y {y}: {'blocked' if covered else 'open'} over {low} to {high} um")
            assert covered, (layer, y)


def moved(plan, gates: dict[str, str]):
    """The plan with the named unit devices driven by other gates."""
    devices = tuple(dataclasses.replace(d, gate=gates[d.name]) if d.name in gates else d for d in plan.devices)
    return dataclasses.replace(plan, devices=devices)


def test_unit_moved_to_another_port_is_strapped_and_port_keeps_a_pin():
    plan = cells.get("gisel_carry2_1")
    index = carry2.TRUE_UNITS.index("A0")
    variant = moved(plan, {f"MT{index}": "CI", f"MC{index}": "CI_N"})
    print("drawing the stage with the carry pair on A0's units")
    canvas = variant.layout()
    assert {"A0", "A0_N", "CI", "CI_N"} <= set(canvas.pins)
    for port in ("A0", "A0_N"):
        bottom = min(shape.rect[1] for shape in canvas.pins[port])
        assert bottom >= carry2_layout.STUB_BOTTOM, port
    straps = [shape for shape in canvas.shapes if shape.net in ("CI", "CI_N") and shape.layer == "met1"]
    assert len(straps) == 2


def test_units_of_one_port_side_by_side_share_poly():
    plan = cells.get("gisel_carry2_1")
    canvas = plan.layout()
    inputs = {port.name for port in plan.inputs}
    straps = [shape for shape in canvas.shapes if shape.net in inputs and shape.layer == "met1"]
    assert not [shape for shape in straps if shape.net != "CLK"]


def test_too_few_sites_refused(monkeypatch):
    monkeypatch.setattr(carry2_layout, "SITES", carry2_layout.SITES - 2)
    plan = cells.get("gisel_carry2_1")
    with pytest.raises(Exception, match="sites"):
        plan.layout()


def test_gates_drawn_at_the_plans_gate_length(monkeypatch, tmp_path):
    monkeypatch.setattr(carry2_layout, "SITES", carry2_layout.SITES + 4)
    plan = cells.get("gisel_carry2_1")
    variant = dataclasses.replace(plan, devices=tuple(dataclasses.replace(d, l=0.55) for d in plan.devices))
    print("drawing the stage with every gate 0.55 um long, on four more sites")
    path = tmp_path / "long.gds"
    variant.layout().component.write_gds(path, with_metadata=False)
    layout = kdb.Layout()
    layout.read(str(path))
    gates = region(layout, LAYER.POLY) & region(layout, LAYER.DIFF)
    lengths = {polygon.bbox().width() for polygon in gates.each()}
    print(f"{gates.count()} gates, drawn lengths {sorted(lengths)} nm")
    assert lengths == {550}


def test_mixed_gate_lengths_refused():
    plan = cells.get("gisel_carry2_1")
    longer = dataclasses.replace(plan.devices[0], l=0.6)
    variant = dataclasses.replace(plan, devices=(longer,) + plan.devices[1:])
    print(f"drawing the stage with {longer.name} at {longer.l} um and the rest at {plan.devices[1].l} um")
    with pytest.raises(GiselError, match="one gate length, but the devices have 0.5, 0.6 um"):
        variant.layout()


def test_keepout_on_unknown_layer_refused():
    canvas = cells.get("gisel_inv_1").layout()
    with pytest.raises(Exception, match="no keepout"):
        canvas.keepout("poly", 0, 0, 100, 100)
