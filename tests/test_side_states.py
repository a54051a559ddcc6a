"""Side-state search on a three-input test cell"""

import os
from pathlib import Path

import pytest

from gisel.cells.plan import VGND, VNB, VPB, VPWR, CellPlan, Port
from gisel.characterise import flow, include, pool
from gisel.corners import SPEC_CORNERS, TYPICAL

CASES = Path(__file__).parent / "cases"


def signal(name: str, direction: str) -> Port:
    return Port(name, direction, "signal", "li1")


# Y = !(A & (B | C)), so A switches Y in three side states and B and C in one each
PLAN = CellPlan("probe_oai21", "probe", "test cell for the side-state search",
                (signal("A", "input"), signal("B", "input"), signal("C", "input"), VGND, VNB, VPB, VPWR,
                 signal("Y", "output")), (), 4, "CORE", {"Y": "!(A&(B|C))"}, None)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    print("characterising probe_oai21 at the typical corner")
    work = tmp_path_factory.mktemp("characterise")
    (figures,) = flow.characterise([PLAN], [SPEC_CORNERS[TYPICAL]], CASES, work, os.cpu_count() or 1, work / "models")
    return figures, work


def test_arcs_and_their_states(library):
    figures, _ = library
    arcs = {arc.related: arc for arc in figures.cells[0].arcs}
    for arc in arcs.values():
        print(f"{arc.related} to {arc.pin}: {arc.sense}, swept in {', '.join(arc.states)}")
    assert set(arcs) == {"A", "B", "C"}
    assert all(arc.sense == "negative_unate" for arc in arcs.values())
    assert arcs["B"].states == ("A&!C",) and arcs["C"].states == ("A&!B",)
    assert 1 <= len(arcs["A"].states) <= 3
    assert set(arcs["A"].states) <= {"!B&C", "B&!C", "B&C"}


def test_table_holds_the_slowest_state_off_the_probes(library):
    figures, work = library
    corner = SPEC_CORNERS[TYPICAL]
    task = flow.task(PLAN, corner, CASES, include.write(corner.process, work / "models"))
    arc = next(arc for arc in task.arcs if arc.related == "A")

    # rerun every side state at a point that the probes skip
    point = (1, 4)
    assert point not in task.grid.probes()
    decks = flow.arc_decks(task, arc, list(range(len(arc.states))), [point], "check")
    runs = pool.run(decks, work / "check", 1)
    delays = {"rise": [], "fall": []}
    for (deck, _), found in zip(decks, runs):
        for transient in deck.transients:
            for edge in flow.edges(deck, transient, found[transient.key]):
                delays[edge.output_edge].append(edge.delay_ns)

    table = {arc.pin: arc for arc in figures.cells[0].arcs if arc.related == "A"}["Y"]
    i, j = point
    for edge, values in (("rise", table.cell_rise), ("fall", table.cell_fall)):
        print(f"A to Y {edge} at {point}: table {values.values[i][j]:.5f} ns, states "
              f"{', '.join(f'{value:.5f}' for value in delays[edge])} ns")
        assert len(delays[edge]) == 3
        assert values.values[i][j] == pytest.approx(max(delays[edge]), rel=1e-6)
