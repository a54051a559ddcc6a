"""Wire coupling onto the carry stage's latch"""

import re

import pytest

from gisel import benches, coupling
from gisel.tech import GiselError

DECK = benches.BENCHES / "carry2_lsb.sp"


def wire(name: str) -> coupling.Wire:
    return coupling.Wire(name, "met3", 1.85, 9.8, 15.64)


@pytest.mark.parametrize("first, second", [((0.05, 0.10), (0.08, 0.09)), ((0.08, 0.09), (0.05, 0.10))])
def test_worst_is_the_most_unequal_in_either_order(first, second):
    results = {wire("a"): dict(zip(coupling.LATCH, first)), wire("b"): dict(zip(coupling.LATCH, second))}
    chosen = coupling.worst(results)
    print(f"{results} gives {chosen.name}")
    assert results[chosen] == {"Q": 0.05, "QN": 0.10}


@pytest.mark.parametrize("first, second", [((0.05, 0.10), (0.10, 0.15)), ((0.10, 0.15), (0.05, 0.10))])
def test_equal_differences_take_the_larger_coupling(first, second):
    results = {wire("a"): dict(zip(coupling.LATCH, first)), wire("b"): dict(zip(coupling.LATCH, second))}
    assert results[coupling.worst(results)] == {"Q": 0.10, "QN": 0.15}


def test_no_wire_fails():
    with pytest.raises(GiselError, match="no wire"):
        coupling.worst({})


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


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupling")
    print(f"extracting every free wire over the latch in {folder}")
    return coupling.study(folder)


def test_wires_keep_off_the_lef_obstructions(study):
    names = [wire.name for wire in study]
    print(f"{len(names)} wires: {', '.join(names)}")
    assert {wire.layer for wire in study} == {"met1", "met3"}
    assert not any(wire.layer == "met2" for wire in study)
    for wire, found in study.items():
        assert found["Q"] > 0 and found["QN"] > 0, wire.name


def test_bench_takes_the_worst_wire(study):
    chosen = coupling.worst(study)
    text = DECK.read_text()
    deck = {node: float(value) for node, value in re.findall(r"(?m)^\s*alter cagg_(q|qn) = ([0-9.]+)f$", text)}
    print(f"{chosen.name}: Q {study[chosen]['Q']:.4f} fF, QN {study[chosen]['QN']:.4f} fF; the deck {deck}")
    assert deck == pytest.approx({"q": study[chosen]["Q"], "qn": study[chosen]["QN"]}, abs=5e-4)
    assert f"met3 at y = {chosen.y:g} um over the whole latch" in " ".join(text.split())
    assert chosen.name.endswith("whole")
