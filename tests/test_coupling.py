"""Wire coupling onto the carry stage's latch"""

import re

import klayout.db as kdb
import pytest

from gisel import benches, cells, coupling, tech, template
from gisel.cells.plan import Canvas
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule
from gisel.views import lef

DECK = benches.BENCHES / "carry2_lsb.sp"

# metal3 over metal1 in the kit's extraction rules for Magic, in aF/um2
MET3_OVER_MET1 = 34.54


def wire(low: float) -> coupling.Wire:
    return coupling.Wire("met3", 1.85, low, 15.64)


def probe(latch: dict[str, tuple[int, int, int, int]], width: int = 20000) -> Canvas:
    """A cell with nothing drawn but met1 strips for the latch nodes."""
    tech.activate()
    canvas = Canvas("coupling_probe", width)
    for net, rect in latch.items():
        canvas.box(LAYER.MET1, *rect, net)
    return canvas


# choice of the worst wire

@pytest.mark.parametrize("first, second", [((0.05, 0.10), (0.08, 0.09)), ((0.08, 0.09), (0.05, 0.10))])
def test_worst_is_the_most_unequal_in_either_order(first, second):
    results = {wire(9.8): dict(zip(coupling.LATCH, first)), wire(10.0): dict(zip(coupling.LATCH, second))}
    chosen = coupling.worst(results)
    print(f"{results} gives {chosen.name}")
    assert results[chosen] == {"Q": 0.05, "QN": 0.10}


@pytest.mark.parametrize("first, second", [((0.05, 0.10), (0.10, 0.15)), ((0.10, 0.15), (0.05, 0.10))])
def test_equal_differences_take_the_larger_coupling(first, second):
    results = {wire(9.8): dict(zip(coupling.LATCH, first)), wire(10.0): dict(zip(coupling.LATCH, second))}
    assert results[coupling.worst(results)] == {"Q": 0.10, "QN": 0.15}


def test_no_wire_fails():
    with pytest.raises(GiselError, match="no wire"):
        coupling.worst({})


# Magic's netlist

def test_couplings_add_up_in_ff():
    text = "* extracted\nC1 AGG Q 0.05f\nC2 QN AGG 0.1f\nC3 Q AGG 2e-17\nC4 AGG VGND 0.3f $ **FLOATING\n"
    found = coupling.couplings(text, "test")
    print(f"read {found}")
    assert found == pytest.approx({"Q": 0.07, "QN": 0.1})


@pytest.mark.parametrize("text, words", [
    ("C1 Q QN 0.1f\n", "has no capacitor"),
    ("", "has no capacitor"),
    ("C1 AGG Q 0.1pf\n", "cannot read"),
    ("C1 AGG Q\n", "cannot read"),
])
def test_garbled_or_missing_netlist_fails(text, words):
    with pytest.raises(GiselError, match=words):
        coupling.couplings(text, "test")


# free stretches and the wires drawn on them

@pytest.mark.parametrize("gap, runs", [(0, [(0, 10000)]), (-5, [(0, 3860), (6140, 10000)])])
def test_obstacle_beside_a_track_at_the_spacing_limit(gap, runs):
    space = rule("m1.2")
    bottom = 1000 + 70 + space + gap
    print(f"an obstacle {space + gap} nm above a 140 nm wire at y 1000 nm")
    assert coupling.free_runs([(4000, bottom, 6000, bottom + 200)], True, 1000, 70, space, 0, 10000) == runs


def test_stretch_ends_at_the_spacing_from_an_obstacle_on_a_vertical_track():
    space = rule("m2.2")
    runs = coupling.free_runs([(900, 3000, 1100, 4000), (5000, 0, 6000, 9000)], False, 1000, 70, space, 0, 8000)
    print(f"stretches {runs}")
    assert runs == [(0, 3000 - space), (4000 + space, 8000)]


def test_pieces_split_at_the_centre_and_clip_to_the_latch():
    assert coupling.pieces((0, 10000), (3000, 7000), 5000) == [(0, 10000), (0, 5000), (5000, 10000), (3000, 7000)]
    assert coupling.pieces((3000, 7000), (3000, 7000), 9000) == [(3000, 7000)]
    assert coupling.pieces((8000, 9000), (3000, 7000), 5000) == [(8000, 9000)]


@pytest.mark.parametrize("bottom, tracks", [(2850, [1110, 1850, 2590, 3330, 4070, 4810]),
                                            (2855, [1850, 2590, 3330, 4070, 4810])])
def test_track_just_past_the_near_distance(bottom, tracks):
    near = snap(coupling.NEAR)
    print(f"latch wires from y {bottom} nm, met3 tracks within {near} nm and the nearest beyond")
    canvas = probe({"Q": (5000, bottom, 9000, bottom + 140), "QN": (5000, 3260, 9000, 3400)})
    found = sorted({snap(w.track) for w in coupling.wires(canvas, 8.14) if w.layer == "met3"})
    assert found == tracks


@pytest.mark.parametrize("edge, kept", [(0, False), (5, True)])
def test_stretch_just_past_the_near_distance(edge, kept):
    canvas = probe({"Q": (8000, 1200, 12000, 1340), "QN": (8000, 2680, 12000, 2820)})
    space, near = rule("m1.2"), snap(coupling.NEAR)
    block = 8000 - near + space + edge
    canvas.keepout("met1", block, 0, 20000, 4070)
    runs = [w for w in coupling.wires(canvas, 4.07) if w.layer == "met1"]
    print(f"met1 blocked from x {block} nm: {len(runs)} wires")
    assert bool(runs) == kept


def test_latch_without_met1_fails():
    with pytest.raises(GiselError, match="no met1 for both latch nodes"):
        coupling.wires(probe({"Q": (5000, 1000, 9000, 1140)}), 4.07)


@pytest.fixture(scope="module")
def drawn():
    plan = cells.get(coupling.CELL)
    print(f"drawing {plan.name}")
    canvas = plan.layout()
    return plan, canvas, coupling.wires(canvas, plan.height)


def test_wires_serve_both_rows(drawn):
    plan, canvas, found = drawn
    assert plan.rows == 2
    middle = plan.height / 2
    for layer in ("met1", "met3"):
        tracks = {w.track for w in found if w.layer == layer}
        print(f"{layer} tracks {sorted(tracks)}")
        assert any(y < middle for y in tracks) and any(y > middle for y in tracks), layer
        assert tracks == {round(plan.height - y, 3) for y in tracks}, layer
    latch = coupling.latch_shapes(canvas)
    low, high = min(s.rect[0] for s in latch) / 1000, max(s.rect[2] for s in latch) / 1000
    beside = {w.track for w in found if w.layer == "met2"}
    print(f"met2 tracks {sorted(beside)} beside the latch from x {low} to {high} um")
    assert any(x < low for x in beside) and any(x > high for x in beside)


def test_wires_keep_off_the_lef(drawn):
    plan, canvas, found = drawn
    blocked = lef.obstructions(canvas)
    for w in found:
        space = rule(coupling.SPACING[w.layer])
        taken = blocked.get(w.layer, kdb.Region()) + lef.region(
            s.rect for shapes in canvas.pins.values() for s in shapes if s.layer == w.layer)
        x0, y0, x1, y1 = (snap(value) for value in w.box())
        near = kdb.Region(kdb.Box(x0, y0, x1, y1)).sized(space - 1)
        assert (near & taken).is_empty(), w.name
    print(f"{len(found)} wires keep their spacing from the LEF's obstructions and pins")


@pytest.mark.parametrize("layer", ["met1", "met3"])
def test_every_track_open_over_the_latch_is_drawn(drawn, layer):
    plan, canvas, found = drawn
    blocked = lef.obstructions(canvas).get(layer, kdb.Region()) + lef.region(
        s.rect for shapes in canvas.pins.values() for s in shapes if s.layer == layer)
    latch = coupling.latch_shapes(canvas)
    low, high = min(s.rect[0] for s in latch), max(s.rect[2] for s in latch)
    tracks = template.TRACKS[layer]
    half, space = snap(tracks.width) // 2, rule(coupling.SPACING[layer])
    opened = []
    for y in range(snap(tracks.offset), snap(plan.height), snap(tracks.pitch)):
        band = kdb.Region(kdb.Box(low, y - half, high, y + half))
        free = band - blocked.sized(space)
        if any(piece.bbox().height() == 2 * half for piece in free.each()):
            opened.append(round(y / 1000, 3))
    drawn_tracks = {w.track for w in found if w.layer == layer}
    print(f"{layer}: open over the latch at y {opened}")
    assert opened and set(opened) <= drawn_tracks


# extraction with Magic

def test_missing_kit_rules_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GiselError, match="PDK_ROOT is not set"):
        coupling.extract(tmp_path / "probe.gds", ["coupling_0"], tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GiselError, match="no Magic start-up file"):
        coupling.extract(tmp_path / "probe.gds", ["coupling_0"], tmp_path)


def test_plate_against_hand_calculation(tmp_path):
    length = 20.0
    width = template.TRACKS["met3"].width
    canvas = probe({"Q": (5000, 1000 - snap(width) // 2, 25000, 1000 + snap(width) // 2),
                    "QN": (5000, 12000, 25000, 12300)}, width=30000)
    plate = coupling.Wire("met3", 1.0, 5.0, 5.0 + length)
    print(f"extracting {plate.name} laid on a met1 strip of Q as wide as the wire")
    names = coupling.write_gds(canvas, [plate], tmp_path / "probe.gds")
    found = coupling.extract(tmp_path / "probe.gds", names, tmp_path)[names[0]]
    hand = MET3_OVER_MET1 * width * length / 1000
    print(f"Magic: Q {found['Q']:.4f} fF, QN {found['QN']:.4f} fF; by hand {hand:.4f} fF to Q")
    assert found["Q"] == pytest.approx(hand, rel=0.05)
    assert found["QN"] < 0.05 * found["Q"]


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupling")
    print(f"extracting every free wire next to the latch in {folder}")
    return coupling.study(folder)


def test_every_wire_reaches_the_latch(study):
    print(f"{len(study)} wires on {sorted({w.layer for w in study})}")
    assert {w.layer for w in study} == {"met1", "met2", "met3"}
    for w, found in study.items():
        assert found["Q"] > 0 or found["QN"] > 0, w.name


def test_bench_takes_the_worst_wire(study):
    chosen = coupling.worst(study)
    text = DECK.read_text()
    deck = {node: float(value) for node, value in re.findall(r"(?m)^\s*alter cagg_(q|qn) = ([0-9.]+)f$", text)}
    print(f"{chosen.name}: Q {study[chosen]['Q']:.4f} fF, QN {study[chosen]['QN']:.4f} fF; the deck {deck}")
    assert deck == pytest.approx({"q": study[chosen]["Q"], "qn": study[chosen]["QN"]}, abs=5e-4)
    assert chosen.name in " ".join(text.split())
