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
from gisel.cells.layout import track_y
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule
from gisel.views import lef


ROOT = Path(__file__).resolve().parent.parent
HEIGHT = snap(template.DOUBLE_ROW_HEIGHT)
DATA = ("A1", "B1", "A0", "B0", "CI")
CLOCKS = ("CLK", "EN")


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


def boxes(rects) -> kdb.Region:
    found = kdb.Region()
    for x0, y0, x1, y1 in rects:
        found.insert(kdb.Box(x0, y0, x1, y1))
    return found.merged()


def mirrored(shapes: kdb.Region) -> kdb.Region:
    """The shapes' image about the middle rail, where the upper row meets the lower."""
    return shapes.transformed(kdb.Trans(kdb.Trans.M0, 0, HEIGHT)).merged()


# size and rows

def test_fits_between_taps_on_the_double_height_site(drawn):
    plan, canvas, layout = drawn
    text = lef.macro(plan, canvas)
    print(f"{plan.name}: {plan.sites} sites, {plan.rows} rows, {plan.height} um high")
    assert plan.sites <= template.TAP_PITCH_SITES - template.TAP_SITES == 54
    assert plan.rows == 2 and plan.height == template.DOUBLE_ROW_HEIGHT == 8.14
    assert f"  SIZE {plan.width:.3f} BY 8.140 ;" in text.splitlines()
    assert "  SITE gisel_site_dbl ;" in text.splitlines()
    assert plan.width == pytest.approx(25.92)


# the two rows are images of each other about the middle rail

@pytest.mark.parametrize("layer", ["DIFF", "TAP", "POLY", "LICON1", "NPC", "NSDM", "PSDM", "HVNTM", "LI1", "NWELL",
                                   "HVI"])
def test_rows_are_mirror_images(drawn, layer):
    plan, canvas, layout = drawn
    shapes = region(layout, getattr(LAYER, layer))
    print(f"comparing {layer} ({shapes.count()} shapes) with its image about y = {HEIGHT} nm / 2")
    assert (shapes ^ mirrored(shapes)).is_empty()


def test_pins_are_mirror_images_but_the_clock_pins(drawn):
    plan, canvas, layout = drawn
    pairs = [(name, f"{name}_N") for name in DATA] + [("CO_N", "CO")]
    for lower, upper in pairs:
        low = boxes(shape.rect for shape in canvas.pins[lower])
        high = boxes(shape.rect for shape in canvas.pins[upper])
        print(f"{lower} in the lower row against {upper} in the upper")
        assert low.bbox().top < HEIGHT // 2 < high.bbox().bottom
        assert (mirrored(low) ^ high).is_empty(), (lower, upper)
    for name in CLOCKS:
        assert all(shape.rect[3] < HEIGHT // 2 for shape in canvas.pins[name]), name
    markers = region(layout, LAYER.LI1_PIN) - boxes(shape.rect for name in CLOCKS for shape in canvas.pins[name])
    assert (markers ^ mirrored(markers)).is_empty()


def crossing_and_risers(canvas) -> kdb.Region:
    """Where the latch wires and the T, EN and CLK risers cross the middle rail, with their via pads."""
    pad = rule("via.1a") // 2 + rule("m2.5")
    windows = kdb.Region()
    for nets in (("Q", "QN"), ("T",), ("EN",), ("CLK",)):
        found = boxes(shape.rect for shape in canvas.shapes if shape.layer == "met2" and shape.net in nets)
        assert not found.is_empty(), nets
        windows.insert(found.bbox().enlarged(pad, pad))
    return windows.merged()


@pytest.mark.parametrize("layer", ["MCON", "MET1", "VIA", "MET2"])
def test_wiring_differs_only_at_the_latch_crossing_and_the_risers(drawn, layer):
    plan, canvas, layout = drawn
    shapes = region(layout, getattr(LAYER, layer))
    windows = crossing_and_risers(canvas)
    difference = shapes ^ mirrored(shapes)
    outside = difference - windows
    print(f"{layer}: {difference.count()} differences, {outside.count()} outside the crossing and the risers")
    assert outside.is_empty()


def test_latch_crossing_is_a_half_turn(drawn):
    plan, canvas, layout = drawn
    crossing = {net: boxes(s.rect for s in canvas.shapes if s.layer == "met2" and s.net == net) for net in ("Q", "QN")}
    union = (crossing["Q"] + crossing["QN"]).bbox()
    centre = union.center()
    print(f"latch wires cross about ({centre.x}, {centre.y}) nm")
    assert centre.y == HEIGHT // 2
    turned = crossing["Q"].transformed(kdb.Trans(kdb.Trans.R180, 2 * centre.x, 2 * centre.y))
    assert (turned ^ crossing["QN"]).is_empty()


# extracted wiring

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


@pytest.mark.parametrize("pair, least", [(("q", "qn"), 0.5), (("xn", "xp"), 0.5), (("qb", "qnb"), 0.5),
                                         (("CO", "CO_N"), 0.5)]
                         + [((name, f"{name}_N"), 0.2) for name in DATA])
def test_sides_carry_equal_wiring(extracted, pair, least):
    caps = wiring(extracted)
    first, second = (total(caps, net) for net in pair)
    print(f"extracted wiring: {pair[0]} {first:.3f} fF, {pair[1]} {second:.3f} fF")
    assert first > least and second > least
    assert abs(first - second) <= 0.05 * max(first, second)


@pytest.mark.parametrize("other", ["CLK", "EN", "t"])
def test_clock_enable_and_tail_couple_equally_to_both_latch_nodes(extracted, other):
    caps = wiring(extracted)
    to_q, to_qn = (caps.get(tuple(sorted((net, other))), 0.0) for net in ("q", "qn"))
    print(f"{other}: to q {to_q:.4f} fF, to qn {to_qn:.4f} fF")
    assert abs(to_q - to_qn) <= 0.03 + 0.15 * max(to_q, to_qn)


# pins and the LEF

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
            rects.append(tuple(map(float, re.findall(r"-?[\d.]+", line))))
    return rects


def signal_tracks() -> dict[str, float]:
    """The met1 signal tracks of both rows, the upper row's counted down from the top rail."""
    found = {f"lower {k}": template.met1_track_y(k) for k in template.MET1_SIGNAL_TRACKS}
    found.update({f"upper {k}": template.upper_met1_track_y(k) for k in template.MET1_SIGNAL_TRACKS})
    return found


def access_tracks(pin: tuple[float, ...], blocked: list[tuple[float, ...]]) -> list[str]:
    """met1 signal tracks on which a via landing at the pin's li1 track keeps its spacing to OBS."""
    x0, y0, x1, y1 = pin
    pitch, offset = template.TRACKS["li1"].pitch, template.TRACKS["li1"].offset
    grid = [round(offset + k * pitch, 3) for k in range(200) if x0 - 1e-6 <= offset + k * pitch - 0.085
            and offset + k * pitch + 0.085 <= x1 + 1e-6]
    found = []
    for track, y in signal_tracks().items():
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
    low, high = min(r[0] for r in latch), max(r[2] for r in latch)
    pitch, half = snap(template.TRACKS["met1"].pitch), snap(template.TRACKS["met1"].width) // 2
    blocked = {layer: boxes(tuple(snap(value) for value in rect) for rect in obstructions(text, layer))
               for layer in ("met1", "met2")}

    # met1 on the latch wires' tracks and one track beside them, in each row
    for name, row in (("lower", (0, HEIGHT // 2)), ("upper", (HEIGHT // 2, HEIGHT))):
        ys = [(r[1] + r[3]) // 2 for r in latch if row[0] < r[1] < row[1]]
        bottom, top = min(ys) - pitch - half, max(ys) + pitch + half
        open_met1 = boxes([(low, bottom, high, top)]) - blocked["met1"]
        print(f"met1 in the {name} row from y {bottom} to {top} nm over x {low} to {high} nm: "
              f"{'blocked' if open_met1.is_empty() else 'open'}")
        assert open_met1.is_empty(), name

    # met2 over the whole of both latch wires, across the middle rail
    bottom, top = min(r[1] for r in latch), max(r[3] for r in latch)
    open_met2 = boxes([(low, bottom, high, top)]) - blocked["met2"]
    print(f"met2 from y {bottom} to {top} nm over x {low} to {high} nm: "
          f"{'blocked' if open_met2.is_empty() else 'open'}")
    assert open_met2.is_empty()


# the fault's strapped unit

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

    # one strap per row on the strap track, clear of every other net's met1
    for net, y in (("CI", track_y(carry2_layout.STRAP_TRACK)), ("CI_N", HEIGHT - track_y(carry2_layout.STRAP_TRACK))):
        straps = [shape.rect for shape in canvas.shapes if shape.net == net and shape.layer == "met1"]
        print(f"{net}: met1 {straps}")
        assert len(straps) == 1 and (straps[0][1] + straps[0][3]) // 2 == y, net
        others = boxes(s.rect for s in canvas.shapes if s.layer == "met1" and s.net != net)
        assert (boxes(straps).sized(rule("m1.2") - 1) & others).is_empty(), net

    # the ports that lost their units keep a pin on a free site, reachable from two met1 tracks
    pitch = snap(template.SITE_WIDTH)
    met1 = lef.obstructions(canvas)["met1"].decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    blocked = [tuple(value / 1000 for value in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
               for p in met1.each()]
    for port in ("A0", "A0_N"):
        (pin,) = canvas.pins[port]
        x0, y0, x1, y1 = pin.rect
        others = [s.rect for name, shapes in canvas.pins.items() if name != port for s in shapes
                  if s.layer == "li1" and (s.rect[1] < HEIGHT // 2) == (y0 < HEIGHT // 2)]
        centre = (x0 + x1) // 2
        assert centre in [snap(template.site_x(k)) for k in range(variant.sites)], port
        assert all(abs(centre - (r[0] + r[2]) // 2) >= pitch for r in others), port
        reachable = access_tracks(tuple(value / 1000 for value in pin.rect), blocked)
        print(f"{port}: pin at x {centre} nm, met1 tracks {reachable}")
        assert len(reachable) >= 2, port


def test_units_of_one_port_side_by_side_share_poly():
    plan = cells.get("gisel_carry2_1")
    canvas = plan.layout()
    inputs = {port.name for port in plan.inputs}
    straps = [shape for shape in canvas.shapes if shape.net in inputs and shape.layer == "met1"]
    assert not [shape for shape in straps if shape.net not in CLOCKS]


# refusals and gate lengths

def test_one_site_too_few_refused(monkeypatch):
    monkeypatch.setattr(carry2_layout, "SITES", carry2_layout.SITES - 1)
    plan = cells.get("gisel_carry2_1")
    print(f"drawing the stage on {plan.sites} sites")
    with pytest.raises(GiselError, match=f"more than {plan.sites} sites give"):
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
    fingers = sum(device.fingers for device in plan.devices)
    print(f"{gates.count()} gates for {fingers} fingers, drawn lengths {sorted(lengths)} nm")
    assert lengths == {550}
    assert gates.count() == fingers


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
