"""Full adder tables against every side state"""

import math
from pathlib import Path

import pytest

from gisel import cells, logic
from gisel import grid as grids
from gisel.characterise import flow, include, pool
from gisel.corners import SPEC_CORNERS, Corner
from gisel.views import liberty

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "build" / "lib"
CELL = "gisel_fa_1"
PIN = "SUM"

# the grid point of the Verilog delays (0.2 ns and 8 fF), which is also a probe point, and two that the probes skip
POINTS = (grids.STATED, (1, 4), (4, 1))

# a table entry may differ from the slowest state by 5 % or 2 ps, whichever is larger, and an energy by 5 %
SHARE = 0.05
FLOOR_NS = 0.002

# Liberty table: the characteriser's figure and output edge
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"), "rise_transition": ("slew", "rise"),
          "fall_transition": ("slew", "fall"), "rise_power": ("energy", "rise"), "fall_power": ("energy", "fall")}


def every_state(related: str, corner: Corner, work: Path) -> tuple[dict[tuple, dict[str, float]], int]:
    """Delay, slew and internal energy of the arc at each of POINTS in each of its side states, by figure, output
    edge and point, with the number of states.

    The runs use the characteriser's own decks on the extracted netlist, as a sweep would.
    """
    netlist = EXTRACTED / f"{CELL}.spice"
    if not netlist.is_file():
        raise AssertionError(f"no {netlist}; run make extract")
    job = flow.task(cells.get(CELL), corner, EXTRACTED, include.write(corner.process, work / "models"))
    arc = next(arc for arc in job.arcs if (arc.related, arc.pin) == (related, PIN))
    items = flow.arc_decks(job, arc, list(range(len(arc.states))), list(POINTS), "check")
    print(f"running {related} to {PIN} of {CELL} at {corner.name} in {len(arc.states)} states at "
          + ", ".join(f"{job.grid.slews[i]:g} ns and {job.grid.loads[j]:g} fF" for i, j in POINTS))
    runs = pool.run(items, work / "runs", min(len(items), 3))

    # sort the figures by table and state
    found: dict[tuple, dict[str, float]] = {}
    for (deck, _), by_key in zip(items, runs):
        for transient in deck.transients:
            point = tuple(int(part) for part in transient.key.split("_")[:2])
            for edge in flow.edges(deck, transient, by_key[transient.key]):
                for figure, value in (("delay", edge.delay_ns), ("slew", edge.slew_ns), ("energy", edge.energy_pj)):
                    found.setdefault((figure, edge.output_edge, point), {})[logic.when(transient.state)] = value
    return found, len(arc.states)


def time_bound(slowest: float) -> float:
    """The bound in ns of a delay or transition entry around the slowest state's figure."""
    return max(SHARE * abs(slowest), FLOOR_NS)


def judged(name: str, entry: float, by_state: dict[str, float], count: int) -> tuple[str, bool]:
    """A line on one table entry against the greatest figure of `count` states, and whether it is within bound."""
    if len(by_state) != count:
        raise AssertionError(f"{name}: {len(by_state)} of {count} states give a figure")
    if not all(math.isfinite(value) for value in [entry, *by_state.values()]):
        raise AssertionError(f"{name}: table {entry} or a state's figure is not a finite number")
    state = max(sorted(by_state), key=lambda when: by_state[when])
    greatest = by_state[state]
    bound = SHARE * abs(greatest) if TABLES[name][0] == "energy" else time_bound(greatest)
    line = (f"{name}: table {entry:.5f}, greatest {greatest:.5f} in {state}, bound {bound:.5f}; "
            + ", ".join(f"{when} {value:.5f}" for when, value in sorted(by_state.items())))
    return line, abs(entry - greatest) <= bound


def misses(library: Path, related: str, corner: Corner, work: Path) -> list[str]:
    """The tables of the arc in `library` whose entry at one of POINTS lies outside its bound of the greatest state."""
    view = liberty.load(library).cells.get(CELL)
    if view is None:
        raise AssertionError(f"{library} holds no cell {CELL}")
    timings = [timing for timing in view.timings if (timing.related, timing.pin) == (related, PIN)]
    if len(timings) != 1:
        raise AssertionError(f"{library}: {CELL} has {len(timings)} timing groups from {related} to {PIN}, not one")
    found, count = every_state(related, corner, work)
    failed = []
    for i, j in POINTS:
        for name, key in TABLES.items():
            line, within = judged(name, timings[0].tables[name].values[i][j], found.get((*key, (i, j)), {}), count)
            line = f"{corner.name} {related}-{PIN} ({i}, {j}) {line}"
            print(f"  {line}")
            if not within:
                failed.append(line)
    return failed


@pytest.mark.signoff_figures
@pytest.mark.parametrize("related", ["A", "B", "CI"])
@pytest.mark.parametrize("corner", list(SPEC_CORNERS))
def test_sum_tables_hold_the_slowest_state(corner, related, tmp_path):
    library = LIBRARIES / f"{liberty.library_name(corner)}.lib"
    if not library.is_file():
        raise AssertionError(f"no {library}; run make lib")
    print(f"checking {related} to {PIN} of {CELL} in {library}")
    failed = misses(library, related, SPEC_CORNERS[corner], tmp_path)
    assert not failed, "\n".join(failed)


# the bound on made-up figures

@pytest.mark.parametrize("name, greatest, entry, within", [
    ("rise_transition", 0.100, 0.0951, True),
    ("rise_transition", 0.100, 0.0949, False),
    ("rise_transition", 0.100, 0.1049, True),
    ("rise_transition", 0.100, 0.1051, False),
    ("cell_fall", 0.020, 0.0181, True),
    ("cell_fall", 0.020, 0.0179, False),
    ("fall_power", -0.200, -0.2099, True),
    ("fall_power", -0.200, -0.1899, False),
])
def test_bound_just_inside_and_past(name, greatest, entry, within):
    print(f"{name}: table {entry} against a greatest state of {greatest}")
    by_state = {"!B&!CI": greatest - 0.5, "B&CI": greatest}
    assert judged(name, entry, by_state, 2)[1] is within


@pytest.mark.parametrize("values", [(0.10, 0.12), (0.12, 0.10)])
def test_greatest_state_in_either_order(values):
    print(f"states at {values} ns against a table of 0.10 ns")
    by_state = dict(zip(("!B&!CI", "B&CI"), values))
    line, within = judged("rise_transition", 0.10, by_state, 2)
    assert not within
    assert "greatest 0.12000" in line


@pytest.mark.parametrize("by_state, words", [
    ({"!B&!CI": 0.1}, "1 of 2 states"),
    ({"!B&!CI": 0.1, "B&CI": math.nan}, "not a finite number"),
])
def test_missing_or_garbled_state_refused(by_state, words):
    print(f"refusing the states {by_state}")
    with pytest.raises(AssertionError, match=words):
        judged("rise_transition", 0.1, by_state, 2)
