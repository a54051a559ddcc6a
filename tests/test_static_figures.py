"""NAND2 energy against a hand estimate"""

import re
from pathlib import Path

import pytest

from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "build" / "lib" / f"{liberty.library_name(TYPICAL)}.lib"
CORNER = SPEC_CORNERS[TYPICAL]

# zero-bias junction capacitance per area and per perimeter, and gate-drain overlap per width (fF/um2, fF/um),
# from cjs, cjsws and cgdo of the kit's g5v0d10v5 models at tt
JUNCTION = {"nfet": (0.831, 0.0864, 0.275), "pfet": (0.741, 0.0996, 0.194)}

DEVICE = re.compile(r"X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_g5v0d10v5 ad=(\S+) pd=(\S+) as=(\S+) "
                    r"ps=(\S+) w=(\S+) l=\S+$")
WIRE = re.compile(r"C\S+ (\S+) (\S+) (\S+)$")

# the hand estimate and the measured energy per cycle must agree within these ratios
RATIO_RANGE = (0.7, 1.6)


def node_capacitance(path: Path, node: str, switching: set[str]) -> float:
    """Capacitance in fF on `node` of an extracted netlist: junctions at zero bias, gate-drain overlaps and wiring.

    A coupling to a net in `switching`, which moves against the node, counts twice.
    """
    if not path.is_file():
        raise AssertionError(f"no {path}; run make extract")
    total, touched = 0.0, False
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            found = DEVICE.match(line)
            if not found:
                raise AssertionError(f"{path}: unread device line '{line}'")
            drain, gate, source, _, kind, ad, pd, area_s, ps, w = found.groups()
            area_cap, side_cap, overlap = JUNCTION[kind]
            for terminal, area, perimeter in ((drain, ad, pd), (source, area_s, ps)):
                if terminal == node:
                    touched = True
                    total += area_cap * float(area) + side_cap * float(perimeter)
                    total += overlap * float(w) * (2 if gate in switching else 1)
        elif line.startswith("C"):
            found = WIRE.match(line)
            if not found:
                raise AssertionError(f"{path}: unread capacitor line '{line}'")
            first, second, farads = found.groups()
            if node in (first, second):
                other = second if first == node else first
                total += float(farads) * 1e15 * (2 if other in switching else 1)
    if not touched:
        raise AssertionError(f"{path}: no device drains or sources on {node}")
    return total


def test_node_capacitance_by_hand():
    print("the node estimate on a two-device case")
    found = node_capacitance(CASES / "energy_node.spice", "y", {"a"})
    nfet, pfet = JUNCTION["nfet"], JUNCTION["pfet"]
    expected = (nfet[0] * 0.5 + nfet[1] * 3.0 + 2 * nfet[2] * 0.75 + pfet[0] * 1.0 + pfet[1] * 4.0
                + 2 * pfet[2] * 1.5 + 2 * 0.1 + 0.2)
    print(f"  {found:.4f} fF against {expected:.4f} fF")
    assert found == pytest.approx(expected)

    # with the input held, its couplings count once
    held = node_capacitance(CASES / "energy_node.spice", "y", set())
    assert expected - held == pytest.approx(nfet[2] * 0.75 + pfet[2] * 1.5 + 0.1)


def test_node_capacitance_refuses_bad_input(tmp_path):
    print("a garbled device line, a missing netlist and a node that no device touches")
    with pytest.raises(AssertionError, match="unread device line"):
        node_capacitance(CASES / "energy_node_garbled.spice", "y", {"a"})
    with pytest.raises(AssertionError, match="no .*; run make extract"):
        node_capacitance(tmp_path / "missing.spice", "y", {"a"})
    with pytest.raises(AssertionError, match="no device drains or sources on b"):
        node_capacitance(CASES / "energy_node.spice", "b", {"a"})


@pytest.mark.signoff_figures
def test_nand2_energy_from_a_against_cv2():
    """Energy per cycle from A at the lightest point of the typical Liberty against C V^2 of Y and the inner node.

    With B high, B holds the node between the nfets at VGND, so only Y swings when A toggles.
    """
    netlist = EXTRACTED / "gisel_nand2_1.spice"
    output = node_capacitance(netlist, "Y", {"A"})
    inner = node_capacitance(netlist, "n0", {"A"})
    vdd = CORNER.vdd
    inner_swing = 0.0
    estimate_fj = output * vdd ** 2 + inner * inner_swing ** 2
    if not LIBRARY.is_file():
        raise AssertionError(f"no {LIBRARY}; run make lib")
    view = liberty.load(LIBRARY).cells["gisel_nand2_1"]
    timing, = [timing for timing in view.timings if timing.related == "A"]
    rise, fall = timing.tables["rise_power"], timing.tables["fall_power"]
    measured_fj = (rise.values[0][0] + fall.values[0][0]) * 1000
    ratio = measured_fj / estimate_fj
    print(f"gisel_nand2_1 at {CORNER.name}, {rise.slews[0]:g} ns and {rise.loads[0]:g} fF: {measured_fj:.1f} fJ a "
          f"cycle from A; Y {output:.2f} fF and the inner node {inner:.2f} fF (no swing) give {estimate_fj:.1f} fJ, "
          f"ratio {ratio:.2f}")
    assert RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]
    assert not RATIO_RANGE[0] <= 2 * ratio <= RATIO_RANGE[1]
    assert not RATIO_RANGE[0] <= ratio / 2 <= RATIO_RANGE[1]
