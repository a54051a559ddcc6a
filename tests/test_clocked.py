"""Clocked characterisation, Liberty and Verilog of the carry stage"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gisel import cells, datasheet, grid, logic
from gisel.characterise import bisection, clocked, flow, include, parse, pool
from gisel.corners import SPEC_CORNERS, TYPICAL, Corner
from gisel.figures import (ArcFigures, CellFigures, ConstraintFigures, ConstraintTable, LibraryFigures,
                           PinFigures, Table)
from gisel.tech import GiselError
from gisel.views import liberty, spice, verilog

CASES = Path(__file__).resolve().parent / "cases"
CELL = "gisel_carry2_1"
PLAN = cells.get(CELL)
CORNER = SPEC_CORNERS[TYPICAL]
MODELS = Path("sky130A_tt.spice")
SUPPLIES = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))

# ngspice runs at once: the cores that this process may use
WORKERS = len(os.sched_getaffinity(0))


def carry(state: dict[str, int]) -> int:
    """The carry as the architecture states it: 1 exactly when 2a1 + 2b1 + a0 + b0 + ci >= 4."""
    return int(weighted(state) >= 4)


def weighted(state: dict[str, int]) -> int:
    return 2 * state["A1"] + 2 * state["B1"] + state["A0"] + state["B0"] + state["CI"]


# legal states, weights and arcs

def test_legal_states_and_pairs():
    states = clocked.legal_states(PLAN)
    print(f"{len(states)} legal states of {', '.join(clocked.data_pins(PLAN))}")
    assert len(states) == 32
    assert all(state[f"{pin}_N"] == 1 - state[pin] for state in states for pin in ("A1", "B1", "A0", "B0", "CI"))
    assert clocked.pairs(PLAN) == [("A1", "A1_N"), ("B1", "B1_N"), ("A0", "A0_N"), ("B0", "B0_N"), ("CI", "CI_N")]


def test_weights_of_the_carry():
    found = clocked.weights(PLAN)
    print(f"weights {found}")
    assert found == {"A1": 2, "B1": 2, "A0": 1, "B0": 1, "CI": 1}


def test_arcs_fall_where_the_carry_says():
    arcs = clocked.arcs(PLAN)
    assert [(arc.related, arc.pin) for arc in arcs] == [("CLK", "CO"), ("CLK", "CO_N"), ("EN", "CO"), ("EN", "CO_N")]
    for arc in arcs:
        states = [dict(state) for state in arc.states]
        other = "EN" if arc.related == "CLK" else "CLK"
        print(f"{arc.related} to {arc.pin}: falls in {len(states)} states, each with {other} high")
        assert len(states) == 16
        for state in states:
            assert carry(state) == (arc.pin == "CO_N"), state
            assert state[other] == 1 and arc.related not in state
    for related in ("CLK", "EN"):
        falling = {tuple(sorted(state)) for arc in arcs if arc.related == related for state in arc.states}
        assert len(falling) == 32


def test_one_lsb_states_and_deciding_pins():
    found = clocked.one_lsb_states(PLAN)
    print(f"{len(found)} one-LSB states")
    assert sorted(weighted(state) for state in found) == [3] * 7 + [4] * 7
    for pin, _ in clocked.pairs(PLAN):
        deciding = clocked.deciding_states(PLAN, pin)
        levels = sorted(state[pin] for state in deciding)
        print(f"  {pin} decides in {len(deciding)} of them, {levels.count(1)} with {pin} high")
        assert levels == [0] * 4 + [1] * 4
        for state in deciding:
            flipped = {**state, pin: 1 - state[pin]}
            assert carry(state) != carry(flipped)


def test_falling_output_in_both_senses():
    low = {"A1": 0, "B1": 1, "A0": 1, "B0": 0, "CI": 0}
    high = {**low, "CI": 1}
    for state in (low, high):
        state.update({f"{pin}_N": 1 - state[pin] for pin in list(state)})
    print(f"sum 3 falls on {clocked.falling_output(PLAN, low)}, sum 4 on {clocked.falling_output(PLAN, high)}")
    assert clocked.falling_output(PLAN, low) == "CO"
    assert clocked.falling_output(PLAN, high) == "CO_N"


@pytest.mark.parametrize("change, words", [
    ({"next_state": "A1^B1"}, "no comparison of weighted sums"),
    ({"next_state": "A1&B1 | A2"}, "no data pins"),
    ({"clear": "!A1"}, "must name the clock alone"),
    ({"clock": "CK"}, "is no input"),
    ({"enable": "EN2"}, "the enable EN2 is no input"),
    ({"enable": "CLK"}, "the enable CLK is no input apart from the clock"),
    ({"outputs": {"CO": "IQ", "CO_N": "IQ"}}, "must map every output"),
])
def test_bad_clocked_plan_refused(change, words):
    print(f"refusing a clocked plan with {change}")
    plan = replace(PLAN, clocked=replace(PLAN.clocked, **change))
    if "outputs" in change:
        plan = replace(plan, functions=change["outputs"])
    with pytest.raises(GiselError, match=words):
        clocked.arcs(plan)
        clocked.weights(plan)


def test_illegal_everything_refused():
    print("refusing a legal condition that no state meets")
    with pytest.raises(GiselError, match="no state of the data pins is legal"):
        clocked.legal_states(replace(PLAN, legal="A1 & A1_N & !A1"))


# setup and hold grid

@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("extracted")
    (folder / f"{CELL}.spice").write_text(spice.schematic(PLAN))
    return folder


def test_constraint_grid_holds_both_slew_ends(schematic):
    print(f"constraint slews {grid.CONSTRAINT_SLEWS_NS} against the slew index {grid.SLEWS_NS}")
    assert grid.CONSTRAINT_SLEWS_NS[0] == grid.SLEWS_NS[0] and grid.CONSTRAINT_SLEWS_NS[-1] == grid.SLEWS_NS[-1]
    job = flow.task(PLAN, CORNER, schematic, MODELS)
    items = flow.constraint_decks(job)
    points = {(i, j) for i in range(3) for j in range(3)}
    for pin, companion in clocked.pairs(PLAN):
        found = [search for deck, _ in items if deck.pin == pin for search in deck.searches]
        searched = {(search.clock_slew_ns, search.data_slew_ns) for search in found}
        clocks = {deck.clock for deck, _ in items if deck.pin == pin}
        print(f"  {pin} with {companion}: {len(found)} searches at {len(searched)} slew pairs against {clocks}")
        assert searched == {(job.constraint_slews[i], job.constraint_slews[j]) for i, j in points}
        assert len(found) == 9 * 16
        assert {search.kind for search in found} == {"setup", "hold"}
        assert {search.edge for search in found} == {"rise", "fall"}
        assert clocks == {"EN" if pin == "CI" else "CLK"}
    assert all(deck.limit <= 150 and deck.companion == deck.pin + "_N" for deck, _ in items)


@pytest.mark.parametrize("slews, accepted", [
    ((0.05, 0.5, 2.0), True),
    ((0.05, 2.0), True),
    ((0.05, 0.5), False),
    ((0.1, 0.5, 2.0), False),
    ((0.049, 0.5, 2.0), False),
    ((0.05, 0.5, 2.001), False),
    ((0.05, 1.0, 0.5, 2.0), False),
])
def test_constraint_grid_must_reach_both_ends(slews, accepted):
    print(f"{'accepting' if accepted else 'refusing'} constraint slews {slews}")
    if accepted:
        assert grid.constraint_slews(slews) == slews
    else:
        with pytest.raises(GiselError):
            grid.constraint_slews(slews)


# search results, read without ngspice

def search(key: str = "setup_rise_0_0_1", kind: str = "setup", edge: str = "rise", below: bool = False,
           guess=0.0) -> bisection.Search:
    state = {"A1": 1, "B1": 0, "A0": 0, "B0": 1, "CI": 1 if (kind, edge) in (("setup", "rise"), ("hold", "fall"))
             else 0}
    state.update({f"{pin}_N": 1 - value for pin, value in list(state.items())})
    return bisection.Search(key, kind, tuple(sorted(state.items())), edge, "CO_N", "CO", 0.05, 0.05, guess,
                            None if below else 50.0, below)


def constraint_deck(searches, netlist: Path = CASES / "clocked_fake.spice", cell: str = "clocked_fake",
                    label: str = "CI-CLK test", **extra) -> bisection.ConstraintDeck:
    """A deck of searches against CLK on the stand-in cell, which has the carry stage's ports but EN."""
    ports = tuple(port.name for port in PLAN.ports if port.name != "EN")
    inputs = tuple(port.name for port in PLAN.inputs if port.name != "EN")
    return bisection.ConstraintDeck(cell, CORNER, label, netlist, CASES / "no_models.spice", ports, inputs,
                                    ("CO", "CO_N"), "CLK", "CI", "CI_N", 8.0, tuple(searches), **extra)


@pytest.mark.parametrize("bound_ps, tolerance_ps", [
    (3.0, 0.5), (4.9, 0.5), (5.1, 0.51), (30.0, 3.0), (-30.0, 3.0), (49.9, 4.99), (50.1, 5.0), (-400.0, 5.0),
])
def test_tolerance_limits(bound_ps, tolerance_ps):
    print(f"a bracket at {bound_ps} ps closes at {tolerance_ps} ps")
    assert bisection.tolerance(bound_ps) == pytest.approx(tolerance_ps)


def closed(high: float, low: float, trials: int = 6, status: int = bisection.CLOSED) -> dict[str, float]:
    return {"s_hi": high, "s_lo": low, "s_trials": trials, "s_status": status}


def test_bound_of_a_closed_search():
    deck = constraint_deck([search()])
    value = bisection.bound(deck, deck.searches[0], closed(100.0, 95.5))
    print(f"closed at 95.5 to 100 ps: bound {value * 1000:.1f} ps with one tolerance added")
    assert value == pytest.approx(0.105)


@pytest.mark.parametrize("run, words", [
    (closed(100.0, 95.0, status=bisection.NO_BRACKET), "found no bracket"),
    (closed(100.0, 95.0, status=bisection.OUT_OF_TRANSIENTS), "stopped when its deck reached 150"),
    (closed(100.0, 95.0, status=bisection.FAILED_MEASURE), "measure failed"),
    (closed(100.0, 95.0, status=0), "never started"),
    (closed(100.0, 95.0, status=7), "status 7"),
    (closed(100.0, 100.0), "is not below"),
    (closed(95.0, 100.0), "is not below"),
    (closed(100.0, 94.9), "wider than 5 ps"),
    (closed(100.0, 95.0, trials=0), "trials is outside"),
    (closed(100.0, 95.0, trials=25), "trials is outside"),
    (closed(100.0, 100.0, trials=1, status=bisection.NOT_SLOWER), "status 5"),
    (closed(-6350.0, 0.0, trials=8, status=bisection.ALL_PASSED), "passed at every trial out to 10 ns"),
])
def test_bad_search_result_refused(run, words):
    print(f"refusing {run}")
    deck = constraint_deck([search()])
    with pytest.raises(GiselError, match=words):
        bisection.bound(deck, deck.searches[0], run)


@pytest.mark.parametrize("high, trials, accepted", [
    (-6350.0, 8, True), (-5000.0, 8, True), (-4999.0, 8, False), (-6350.0, 0, False), (-6350.0, 25, False),
])
def test_split_setup_that_always_passes_is_open(high, trials, accepted):
    # the last pass of a search that widened past the span lies in the span's far half
    deck = constraint_deck([search(), search("hold_fall_0_0_1", "hold", "fall")], split=True)
    run = closed(high, 0.0, trials=trials, status=bisection.ALL_PASSED)
    print(f"{'accepting' if accepted else 'refusing'} a split setup that passed out to {high} ps in {trials} trials")
    if accepted:
        assert bisection.bound(deck, deck.searches[0], run) == bisection.OPEN
    else:
        with pytest.raises(GiselError, match="passed at every trial"):
            bisection.bound(deck, deck.searches[0], run)
    print("  and refusing a hold that passed at every trial")
    with pytest.raises(GiselError, match="passed at every trial out to 10 ns"):
        bisection.bound(deck, deck.searches[1], closed(-6350.0, 0.0, trials=8, status=bisection.ALL_PASSED))


def test_state_no_slower_than_its_guess():
    deck = constraint_deck([search(), search("setup_rise_0_0_2", below=True, guess=(0, 1))])
    print("a search that passes at its guess gives no bound of its own")
    assert bisection.bound(deck, deck.searches[1], closed(100.0, 100.0, trials=1, status=bisection.NOT_SLOWER)) is None
    with pytest.raises(GiselError):
        bisection.bound(deck, deck.searches[1], closed(100.0, 100.0, trials=2, status=bisection.NOT_SLOWER))


def test_missing_or_garbled_search_result_refused():
    deck = constraint_deck([search()])
    good = "deck clocked_fake CI-CLK test\nrun setup_rise_0_0_1\ns_hi = 1.0e+02\ns_lo = 9.5e+01\n" \
           "s_trials = 6.0e+00\ns_status = 1.0e+00\nrun totals\ntotal = 6.0e+00\n"
    assert parse.results(good, deck.expected(), "good")["setup_rise_0_0_1"]["s_hi"] == 100.0
    for broken, words in ((good.replace("s_status = 1.0e+00\n", ""), "lacks s_status"),
                          (good.replace("s_hi = 1.0e+02", "s_hi = 1.0.2"), "not a number"),
                          (good.replace("run totals\ntotal = 6.0e+00\n", ""), "run totals is missing")):
        print(f"refusing a result that {words}")
        with pytest.raises(GiselError, match=words):
            parse.results(broken, deck.expected(), "broken")


@pytest.mark.parametrize("total, trials, words", [(7, 6, "ran 7 transients, counted 6"),
                                                  (151, 151, "limit 150")])
def test_transient_count_refused(total, trials, words):
    print(f"refusing a deck that ran {total} transients with {trials} counted")
    deck = constraint_deck([search()])
    runs = {"setup_rise_0_0_1": closed(100.0, 95.0, trials=trials), "totals": {"total": total}}
    with pytest.raises(GiselError, match=words):
        bisection.check_totals(deck, runs)


@pytest.mark.parametrize("searches, extra, words", [
    ([search()], {"limit": 151}, "more than 150"),
    ([search(f"setup_rise_0_0_{k}") for k in range(3)], {"limit": 2}, "cannot fit"),
    ([search(), search("setup_rise_0_0_2", guess=(1, 1))], {}, "does not come before"),
    ([search(), search("setup_rise_0_0_2", below=True)], {}, "must start from an earlier search"),
    ([search(), search()], {}, "keys repeat"),
])
def test_bad_constraint_deck_refused(searches, extra, words):
    print(f"refusing a deck that {words}")
    with pytest.raises(GiselError, match=words):
        constraint_deck(searches, **extra)


def test_search_edge_must_fit_its_kind():
    print("refusing a setup whose edge leaves the captured level, and a hold whose edge reaches it")
    good_setup, good_hold = search(), search("hold_fall_0_0_1", "hold", "fall")
    with pytest.raises(GiselError, match="setup edge must end"):
        replace(good_setup, edge="fall").levels("CI")
    with pytest.raises(GiselError, match="hold edge must leave"):
        replace(good_hold, edge="rise").levels("CI")
    assert good_setup.levels("CI") == (0, 1) and good_hold.levels("CI") == (1, 0)


def test_charge_signs_and_refusals():
    deck = constraint_deck([search()])
    rise = bisection.ChargeRun("charge_rise", search().state, "rise", 0.05)
    print("a rising pin draws charge from its source and its falling companion returns it")
    found = bisection.charge(deck, rise, {"q_pin": -3.5e-15, "q_companion": 3.6e-15})
    assert found == {"CI": pytest.approx(3.5), "CI_N": pytest.approx(3.6)}
    fall = replace(rise, key="charge_fall", edge="fall")
    assert bisection.charge(deck, fall, {"q_pin": 3.5e-15, "q_companion": -3.6e-15})["CI"] == pytest.approx(3.5)
    with pytest.raises(GiselError, match="not a positive charge"):
        bisection.charge(deck, rise, {"q_pin": 3.5e-15, "q_companion": 3.6e-15})


def synthetic_runs(items, values: dict[tuple[str, str, str, int], float]) -> list[tuple]:
    """Closed searches at 100 ps everywhere but where `values` (pin, kind, edge, state) sets a bound in ps."""
    results = []
    for deck, _ in items:
        runs = {}
        for item in deck.searches:
            key = (deck.pin, item.kind, item.edge, int(item.key.split("_")[4]))
            high = values.get(key, 100.0)
            runs[item.key] = closed(high, high - bisection.tolerance(high), trials=2)
        for run in deck.charges:
            sign = -1 if run.edge == "rise" else 1
            runs[run.key] = {"q_pin": sign * 2e-15, "q_companion": -sign * 2e-15}
        runs["totals"] = {"total": len(deck.charges) + 2 * len(deck.searches)}
        results.append((deck, runs))
    return results


@pytest.mark.parametrize("slower", [0, 1])
def test_table_takes_the_slowest_state_in_both_orders(schematic, slower):
    job = flow.task(PLAN, CORNER, schematic, MODELS, constraint_slews=(0.05, 2.0))
    items = flow.constraint_decks(job)
    states = [clocked.state_key(PLAN, state) for state in clocked.deciding_states(PLAN, "A0") if state["A0"]]
    first, second = states[0], states[1]
    bounds = {first: 300.0 if slower == 0 else 200.0, second: 200.0 if slower == 0 else 300.0}
    print(f"A0 rise setups: state {first} at {bounds[first]} ps and state {second} at {bounds[second]} ps")
    values = {("A0", "setup", "rise", state): value for state, value in bounds.items()}
    figures, charges, total = flow.constraint_tables(job, synthetic_runs(items, values))
    tables = {(item.pin, item.timing_type): item for item in figures}
    setup = tables[("A0", "setup_rising")]
    assert setup.rise_constraint.values == ((0.305,) * 2,) * 2
    assert setup.fall_constraint.values == ((0.105,) * 2,) * 2
    print("  A0_N takes the opposite edge of the pair")
    assert tables[("A0_N", "setup_rising")].fall_constraint.values == setup.rise_constraint.values
    assert tables[("A0_N", "setup_rising")].rise_constraint.values == setup.fall_constraint.values
    assert charges["A0"] == {"rise": pytest.approx(2.0), "fall": pytest.approx(2.0)}
    assert set(charges) == {name for pair in clocked.pairs(PLAN) for name in pair}


def open_runs(results: list[tuple], pin: str, edge: str, point: tuple[int, int]) -> None:
    """Every setup search of `pin` on `edge` at `point` passed at every trial out to the span."""
    for deck, runs in results:
        for item in deck.searches:
            if deck.pin == pin and item.kind == "setup" and item.edge == edge and \
                    tuple(int(part) for part in item.key.split("_")[2:4]) == point:
                runs["totals"]["total"] += 8 - runs[item.key]["s_trials"]
                runs[item.key] = closed(-6350.0, 0.0, trials=8, status=bisection.ALL_PASSED)


@pytest.mark.parametrize("open_edge", ["rise", "fall"])
def test_open_split_setup_takes_the_other_edge(schematic, open_edge):
    # one edge of CI against EN passes at every trial at one point; the other edge's bound there is 250 ps
    job = flow.task(PLAN, CORNER, schematic, MODELS, constraint_slews=(0.05, 2.0))
    items = flow.constraint_decks(job)
    other = "fall" if open_edge == "rise" else "rise"
    states = {int(item.key.split("_")[4]) for deck, _ in items for item in deck.searches if deck.pin == "CI"}
    results = synthetic_runs(items, {("CI", "setup", other, state): 250.0 for state in states})
    open_runs(results, "CI", open_edge, (1, 0))
    print(f"CI setup {open_edge} open at point (1, 0), {other} at 250 ps")
    figures, _, _ = flow.constraint_tables(job, results)
    setup = {(item.pin, item.timing_type): item for item in figures}[("CI", "setup_rising")]
    opened = setup.rise_constraint if open_edge == "rise" else setup.fall_constraint
    closed_edge = setup.fall_constraint if open_edge == "rise" else setup.rise_constraint
    assert opened.values == ((0.105, 0.105), (0.255, 0.105))
    assert closed_edge.values == ((0.255,) * 2,) * 2


def test_split_setup_open_on_both_edges_refused(schematic):
    job = flow.task(PLAN, CORNER, schematic, MODELS, constraint_slews=(0.05, 2.0))
    results = synthetic_runs(flow.constraint_decks(job), {})
    open_runs(results, "CI", "rise", (1, 1))
    open_runs(results, "CI", "fall", (1, 1))
    print("refusing a CI setup that passed at every trial on both edges at point (1, 1)")
    with pytest.raises(GiselError, match="both edges at grid point"):
        flow.constraint_tables(job, results)


def test_table_lacking_a_point_refused(schematic):
    print("refusing tables when one deck's runs are missing")
    job = flow.task(PLAN, CORNER, schematic, MODELS, constraint_slews=(0.05, 2.0))
    runs = synthetic_runs(flow.constraint_decks(job), {})
    with pytest.raises(GiselError, match="lacks grid points"):
        flow.constraint_tables(job, runs[1:])


# search runs of ngspice on a stand-in cell

FAKE_CASES = {
    # name: (parameters, searches, expected (status, bound in ps or None) of each search)
    "both orders": ({"fake_bound": 37.3, "fake_step": -160.7},
                    [search("setup_rise_0_0_1"), search("setup_rise_0_0_2", guess=400.0),
                     search("hold_fall_0_0_1", "hold", "fall", guess=(0, -1)),
                     replace(search("setup_rise_0_0_3", guess=-400.0), state=(("A0", 0), ("A0_N", 1), ("A1", 1),
                             ("A1_N", 0), ("B0", 1), ("B0_N", 0), ("B1", 1), ("B1_N", 0), ("CI", 1), ("CI_N", 0)))],
                    [(bisection.CLOSED, 37.3), (bisection.CLOSED, 37.3), (bisection.CLOSED, 37.3),
                     (bisection.CLOSED, -123.4)]),
    "later state slower": ({"fake_bound": 37.3, "fake_step": 20.0},
                           [search("setup_rise_0_0_1"),
                            replace(search("setup_rise_0_0_2", below=True, guess=(0, 1)),
                                    state=(("A0", 0), ("A0_N", 1), ("A1", 0), ("A1_N", 1), ("B0", 1), ("B0_N", 0),
                                           ("B1", 1), ("B1_N", 0), ("CI", 1), ("CI_N", 0)))],
                           [(bisection.CLOSED, 37.3), (bisection.CLOSED, 57.3)]),
    "later state faster": ({"fake_bound": 37.3, "fake_step": -20.0},
                           [search("setup_rise_0_0_1"),
                            replace(search("setup_rise_0_0_2", below=True, guess=(0, 1)),
                                    state=(("A0", 0), ("A0_N", 1), ("A1", 0), ("A1_N", 1), ("B0", 1), ("B0_N", 0),
                                           ("B1", 1), ("B1_N", 0), ("CI", 1), ("CI_N", 0)))],
                           [(bisection.CLOSED, 37.3), (bisection.NOT_SLOWER, None)]),
    "fallen just inside": ({"fake_low": 0.0999}, [search()], [(bisection.CLOSED, 37.3)]),
    "fallen just outside": ({"fake_low": 0.1001}, [search()], [(bisection.NO_BRACKET, None)]),
    "other just inside": ({"fake_high": 0.9001}, [search()], [(bisection.CLOSED, 37.3)]),
    "other just outside": ({"fake_high": 0.8999}, [search()], [(bisection.NO_BRACKET, None)]),
    "passes everywhere": ({"fake_bound": -20000}, [search()], [(bisection.ALL_PASSED, None)]),
}


@pytest.fixture(scope="module")
def fake_runs(tmp_path_factory):
    """Every stand-in case run through the control script, all decks in one pool."""
    folder = tmp_path_factory.mktemp("fake")
    text = (CASES / "clocked_fake.spice").read_text()
    jobs = []
    for name, (parameters, searches, _) in FAKE_CASES.items():
        values = {"fake_bound": 37.3, "fake_step": 0, "fake_low": 0.05, "fake_high": 1, **parameters}
        line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
        netlist = folder / f"{name.replace(' ', '_')}.spice"
        netlist.write_text(re.sub(r"^\.param fake_bound=.*$", line, text, flags=re.M))
        deck = constraint_deck(searches, netlist, label=f"CI-CLK {name}")
        jobs.append((deck, deck.expected()))
    print(f"running {len(jobs)} decks of the stand-in cell")
    runs = pool.run(jobs, folder / "work", WORKERS)
    return {name: (deck, found) for name, (deck, _), found in zip(FAKE_CASES, jobs, runs)}


@pytest.mark.parametrize("name", list(FAKE_CASES))
def test_search_in_ngspice(fake_runs, name):
    deck, runs = fake_runs[name]
    expected = FAKE_CASES[name][2]
    bisection.check_totals(deck, runs)
    for item, (status, bound_ps) in zip(deck.searches, expected):
        run = runs[item.key]
        print(f"{name}: {item.key} from {item.guess}: status {run['s_status']:g}, {run['s_lo']:.3f} to "
              f"{run['s_hi']:.3f} ps in {run['s_trials']:g} trials")
        assert round(run["s_status"]) == status
        if status == bisection.CLOSED:
            assert run["s_lo"] < bound_ps <= run["s_hi"]
            assert run["s_hi"] - run["s_lo"] <= bisection.tolerance(run["s_hi"]) + 1e-9
            assert bisection.bound(deck, item, run) * 1000 == pytest.approx(
                run["s_hi"] + bisection.tolerance(run["s_hi"]))
        elif status == bisection.NOT_SLOWER:
            assert run["s_trials"] == 1 and bisection.bound(deck, item, run) is None
        elif status == bisection.ALL_PASSED:
            # the eighth trial at -6350 ps passes and the next would lie past the span; the deck is not split
            assert run["s_trials"] == 8 and run["s_hi"] == pytest.approx(-6350.0)
            with pytest.raises(GiselError, match="passed at every trial"):
                bisection.bound(deck, item, run)
        else:
            # from 0 ps by 50, 100, 200 ps and so on, the eighth trial at 6350 ps is the last within the span
            assert run["s_trials"] == 8 and run["s_lo"] == pytest.approx(6350.0)
            assert run["s_lo"] < bisection.SPAN_PS
            with pytest.raises(GiselError, match="found no bracket"):
                bisection.bound(deck, item, run)


# Liberty of a clocked cell

def table(first: float) -> Table:
    """A 3 x 3 table, so that it holds the stated point (2, 2); entries rise by 0.01 along a row, 0.1 down."""
    return Table((0.05, 0.2, 2.0), (1.0, 8.0, 80.0),
                 tuple(tuple(first + 0.1 * i + 0.01 * j for j in range(3)) for i in range(3)))


def constraint_table(first: float) -> ConstraintTable:
    return ConstraintTable((0.05, 2.0), (0.05, 2.0), ((first, first + 0.01), (first + 0.02, first + 0.03)))


def clocked_cell(scale: float = 1.0) -> CellFigures:
    """The carry stage with tables whose entries tell their table, pin and position apart: the arcs from EN are
    0.4 ns slower than those from CLK, and the data pins have setup and hold against the plan's clock pins."""
    pins = [PinFigures(port.name, "input", rise_capacitance=1.0 + index / 10, fall_capacitance=1.05 + index / 10,
                       max_transition=2.0, clock=port.name in ("CLK", "EN")) for index, port in enumerate(PLAN.inputs)]
    pins += [PinFigures(port.name, "output", function=PLAN.functions[port.name], max_capacitance=80.0)
             for port in PLAN.outputs]
    arcs = tuple(ArcFigures("CLK", pin, "negative_unate", ("",), table(0.6 * scale + offset),
                            table(0.3 * scale + offset), table(0.2 + offset), table(0.05 + offset),
                            table(0.19 + offset), table(0.1 + offset), kind="clocked")
                 for pin, offset in (("CO", 0.0), ("CO_N", 0.001)))
    arcs += tuple(ArcFigures("EN", pin, "negative_unate", ("",), None, table(0.7 * scale + offset), None,
                             table(0.06 + offset), None, table(0.12 + offset), kind="enable")
                  for pin, offset in (("CO", 0.0), ("CO_N", 0.001)))
    constraints = []
    for index, port in enumerate(PLAN.inputs):
        if port.name not in ("CLK", "EN"):
            related = "EN" if port.name in ("CI", "CI_N") else "CLK"
            constraints += [ConstraintFigures(port.name, related, "setup_rising", ("",),
                                              constraint_table(0.25 + index / 100), constraint_table(0.26 + index / 100)),
                            ConstraintFigures(port.name, related, "hold_rising", ("",),
                                              constraint_table(-0.2 + index / 100), constraint_table(-0.21 + index / 100))]
    return CellFigures(CELL, 90.1, SUPPLIES, tuple(pins), arcs, (("A1&CLK&EN", 0.02), ("!A1&!CLK&!EN", 0.01)),
                       flip_flops=clocked.flip_flops(PLAN), constraints=tuple(constraints))


@pytest.fixture(scope="module")
def clocked_text() -> str:
    print("writing a library of the carry stage")
    return liberty.write(LibraryFigures(Corner("tt_025C_3v30", "tt", 3.3, 25.0), [clocked_cell()]))


def test_ff_group_written(clocked_text):
    library = parse_liberty(clocked_text)
    cell = library.get_groups("cell", CELL)[0]
    flops = cell.get_groups("ff")
    carry = "A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI)"
    for flop, variables, next_state in zip(flops, (["IQ", "IQ_B"], ["IQN", "IQN_B"]), (carry, f"!({carry})")):
        print(f"ff {[liberty.text_of(argument) for argument in flop.args]}: clocked_on {flop['clocked_on']}")
        assert [liberty.text_of(argument) for argument in flop.args] == variables
        assert liberty.text_of(flop["clocked_on"]) == "CLK & EN"
        assert liberty.text_of(flop["next_state"]) == next_state
        assert liberty.text_of(flop["preset"]) == "!CLK" and flop.get("clear") is None
    assert len(flops) == 2
    assert liberty.text_of(cell.get_groups("pin", "CLK")[0]["clock"]) == "true"
    assert liberty.text_of(cell.get_groups("pin", "EN")[0]["clock"]) == "true"
    output = cell.get_groups("pin", "CO")[0]
    assert liberty.text_of(output["function"]) == "IQ"
    assert liberty.text_of(cell.get_groups("pin", "CO_N")[0]["function"]) == "IQN"
    types = [(liberty.text_of(group["related_pin"]), liberty.text_of(group["timing_type"]),
              sorted(name for name in liberty.DELAY_TABLES if group.get_groups(name)))
             for group in output.get_groups("timing")]
    print(f"  CO timings {types}")
    assert types == [("CLK", "rising_edge", ["cell_fall", "fall_transition"]),
                     ("CLK", "preset", ["cell_rise", "rise_transition"]),
                     ("EN", "rising_edge", ["cell_fall", "fall_transition"])]
    powers = {liberty.text_of(group["related_pin"]): sorted(name for name in liberty.ENERGY_TABLES
                                                            if group.get_groups(name))
              for group in output.get_groups("internal_power")}
    assert powers == {"CLK": ["fall_power", "rise_power"], "EN": ["fall_power"]}
    template = library.get_groups("lu_table_template", "gisel_constraint_2x2_0p05_2")[0]
    assert liberty.text_of(template["variable_1"]) == "related_pin_transition"
    assert liberty.text_of(template["variable_2"]) == "constrained_pin_transition"
    for pin, clock in (("A0", "CLK"), ("CI", "EN"), ("CI_N", "EN")):
        setups = [(liberty.text_of(group["related_pin"]), liberty.text_of(group["timing_type"]))
                  for group in cell.get_groups("pin", pin)[0].get_groups("timing")]
        print(f"  {pin} constraints {setups}")
        assert setups == [(clock, "setup_rising"), (clock, "hold_rising")]


def test_clocked_library_reads_back(clocked_text, tmp_path):
    path = tmp_path / "clocked.lib"
    path.write_text(clocked_text)
    view = liberty.load(path).cells[CELL]
    print(f"read back: ff {[flop['variables'] for flop in view.flip_flops]}, {len(view.timings)} timings, "
          f"{len(view.constraints)} constraints, clocks {view.clocks}")
    assert view.flip_flops[0]["next_state"] == PLAN.clocked.next_state and view.clocks == ("CLK", "EN")
    assert view.flip_flops[1]["next_state"] == f"!({PLAN.clocked.next_state})"
    assert view.functions == {"CO": "IQ", "CO_N": "IQN"}
    timings = {(timing.pin, timing.timing_type): timing for timing in view.timings if timing.related == "CLK"}
    assert timings[("CO", "rising_edge")].tables["cell_fall"].at(0.05, 1.0) == pytest.approx(0.3)
    assert timings[("CO", "preset")].tables["cell_rise"].at(2.0, 80.0) == pytest.approx(0.82)
    assert timings[("CO_N", "preset")].tables["rise_transition"].at(0.05, 80.0) == pytest.approx(0.221)
    assert timings[("CO", "rising_edge")].tables["fall_power"].at(2.0, 1.0) == pytest.approx(0.3)
    enable = {timing.pin: timing for timing in view.timings if timing.related == "EN"}
    assert enable["CO_N"].tables["cell_fall"].at(0.05, 1.0) == pytest.approx(0.701)
    assert set(enable["CO"].tables) == {"cell_fall", "fall_transition", "fall_power"}
    assert {item.related for item in view.constraints if item.pin.startswith("CI")} == {"EN"}
    constraints = {(item.pin, item.timing_type): item.tables for item in view.constraints}
    assert len(constraints) == 20
    a0 = constraints[("A0", "setup_rising")]
    assert a0["rise_constraint"].values == ((0.27, 0.28), (0.29, 0.3))
    assert a0["fall_constraint"].related_slews == (0.05, 2.0) and a0["fall_constraint"].data_slews == (0.05, 2.0)
    assert constraints[("CI_N", "hold_rising")]["fall_constraint"].values[1][1] == pytest.approx(-0.21 + 0.09 + 0.03)


def drop_group(text: str, pattern: str, after: str = "") -> str:
    """Delete the first group whose opening line matches `pattern` (after the text `after`)."""
    start = text.index(after) if after else 0
    match = re.compile(rf"^[ \t]*{pattern}[^\n]*\{{[ \t]*\n", re.M).search(text, start)
    assert match, f"no group matches {pattern}"
    depth, position = 1, match.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    return text[:match.start()] + text[text.index("\n", position) + 1:]


def drop_line(text: str, pattern: str, after: str = "") -> str:
    start = text.index(after) if after else 0
    match = re.compile(rf"^[ \t]*{pattern}[^\n]*\n", re.M).search(text, start)
    assert match, f"no line matches {pattern}"
    return text[:match.start()] + text[match.end():]


CLOCKED_MISSING = {
    "ff group": (lambda text: drop_group(drop_group(text, r"ff \("), r"ff \("), "without an ff group"),
    "one ff group": (lambda text: drop_group(text, r"ff \("), "IQ, which is the state of no ff group"),
    "clocked on two pins": (lambda text: text.replace('clocked_on : "CLK & EN";', 'clocked_on : "A1";', 1),
                            "clocked on different pins"),
    "clocked_on": (lambda text: drop_line(text, "clocked_on :"), "lacks clocked_on"),
    "next_state": (lambda text: drop_line(text, "next_state :"), "lacks next_state"),
    "preset": (lambda text: drop_line(text, "preset :"), "lacks preset"),
    "clock attribute": (lambda text: drop_line(text, "clock : true"), "no input marked clock"),
    "setup group": (lambda text: drop_group(text, r"timing \(\)", 'pin ("B0")'), "B0 lacks its setup_rising"),
    "hold group": (lambda text: drop_group(drop_group(text, r"timing \(\)", 'pin ("CI")'), r"timing \(\)",
                                                  'pin ("CI")'), "CI lacks its setup_rising and hold_rising"),
    "fall_constraint": (lambda text: drop_group(text, r"fall_constraint \(", 'pin ("A1_N")'),
                        "setup_rising of A1_N lacks fall_constraint"),
    "rising_edge group": (lambda text: drop_group(text, r"timing \(\)", 'pin ("CO_N")'),
                          "CO_N lacks its rising_edge arc"),
    "preset group": (lambda text: drop_group(text, r"timing \(\)", "timing_type : rising_edge;"),
                     "CO lacks its preset arc"),
    "cell_fall": (lambda text: drop_group(text, r"cell_fall \(", 'pin ("CO")'), "rising_edge arc CLK to CO lacks "
                                                                                 "cell_fall"),
    "function on a variable": (lambda text: text.replace('function : "IQN";', 'function : "IQX";'),
                               "IQX, which is the state of no ff group"),
}


@pytest.mark.parametrize("section", list(CLOCKED_MISSING))
def test_clocked_section_missing_refused(section, clocked_text, tmp_path):
    change, words = CLOCKED_MISSING[section]
    text = change(clocked_text)
    assert text != clocked_text
    print(f"refusing a clocked library without its {section}")
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(GiselError, match=words):
        liberty.load(path)


@pytest.mark.parametrize("old, new", [('"0.27, 0.28"', '"0.27, 0.2.8"'), ('"0.27, 0.28"', '"0.27, nan"'),
                                      ('index_2 ("0.05, 2");', 'index_2 ("0.05, 2x");'),
                                      ('index_1 ("0.05, 2");', 'index_1 ("0.05");')])
def test_garbled_constraint_refused(old, new, clocked_text, tmp_path):
    print(f"refusing a setup table of A0 with '{new}'")
    start = clocked_text.index('rise_constraint (', clocked_text.index('pin ("A0")'))
    assert old in clocked_text[start:]
    path = tmp_path / "broken.lib"
    path.write_text(clocked_text[:start] + clocked_text[start:].replace(old, new, 1))
    with pytest.raises(GiselError):
        liberty.load(path)


def run_tool(command: list[str], cwd: Path) -> str:
    binary = shutil.which(command[0])
    assert binary, f"{command[0]} is not on PATH"
    result = subprocess.run([binary, *command[1:]], cwd=cwd, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def simulate(model: str, bench: list[str], folder: Path) -> str:
    """Run a bench of the given lines on a cell model in Icarus Verilog, returning what it printed."""
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text("\n".join(bench) + "\n")
    run_tool(["iverilog", "-o", "bench.vvp", "model.v", "bench.v"], folder)
    return run_tool(["vvp", "-n", "bench.vvp"], folder)


def check_tools(path: Path) -> None:
    """OpenSTA reads the file with no warning and finds the cell; Yosys reads it."""
    script = path.parent / "read.tcl"
    script.write_text(f"read_liberty {path.name}\nputs \"cells [llength [get_lib_cells */{CELL}]]\"\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], path.parent)
    print(f"  OpenSTA: {output.strip().splitlines()[-1]}")
    assert "cells 1" in output
    assert not re.search(r"warning|error", output, re.I), output
    output = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path.name}"], path.parent)
    assert not re.search(r"warning|error", output, re.I), output


def test_tools_read_the_clocked_library(clocked_text, tmp_path):
    print("reading the clocked library with OpenSTA and Yosys")
    path = tmp_path / "clocked.lib"
    path.write_text(clocked_text)
    check_tools(path)


# Verilog model

def clocked_view(tmp_path: Path, text: str) -> liberty.LibraryView:
    path = tmp_path / "typical.lib"
    path.write_text(text)
    return liberty.load(path)


def test_verilog_specify_entries(clocked_text, tmp_path):
    text = verilog.model(PLAN, clocked_view(tmp_path, clocked_text))
    print("\n".join(line for line in text.splitlines() if "=>" in line or "$" in line or "//" in line))
    assert "always @(posedge CLK or negedge CLK or posedge EN)" in text and "output reg CO" in text
    assert "(CLK => CO) = (0.820, 0.520);" in text
    assert "(CLK => CO_N) = (0.821, 0.521);" in text
    assert "(EN => CO) = 0.920;" in text and "(EN => CO_N) = 0.921;" in text
    assert "// preset cell_rise and rising_edge cell_fall of gisel__tt_025C_3v30 at input slew 2 ns and load 80 fF" \
        in text
    assert "// setup_rising and hold_rising rise_constraint and fall_constraint of gisel__tt_025C_3v30 at clock pin " \
           "slew 2 ns and data slew 2 ns" in text
    assert "$setuphold(posedge CLK, posedge A0, 0.300, -0.150);" in text
    assert "$setuphold(posedge CLK, negedge A0, 0.310, -0.160);" in text
    assert "$setuphold(posedge EN, posedge CI, 0.320, -0.130);" in text
    assert "$setuphold(posedge EN, negedge CI_N, 0.380, -0.090);" in text
    assert len(re.findall(r"\$setuphold\(posedge CLK, ", text)) == 16
    assert len(re.findall(r"\$setuphold\(posedge EN, ", text)) == 4
    assert "$setup(" not in text and "$hold(" not in text


def test_verilog_of_a_clocked_cell_needs_its_constraints(clocked_text, tmp_path):
    print("refusing a clocked model from a library that lacks the carry stage or its checks")
    view = clocked_view(tmp_path, clocked_text)
    with pytest.raises(GiselError, match="needs a Liberty file"):
        verilog.model(PLAN, None)
    cell = view.cells[CELL]
    stripped = replace(cell, constraints=tuple(item for item in cell.constraints if item.pin != "B1"))
    with pytest.raises(GiselError, match="0 setup_rising groups on B1 against CLK"):
        verilog.model(PLAN, replace(view, cells={CELL: stripped}))
    with pytest.raises(GiselError, match="not in"):
        verilog.model(PLAN, replace(view, cells={}))


def test_verilog_truth_table(clocked_text, tmp_path):
    model = verilog.model(PLAN, clocked_view(tmp_path, clocked_text))
    states = clocked.legal_states(PLAN)
    inputs = [port.name for port in PLAN.inputs if port.name not in ("CLK", "EN")]
    print("CLK rising with EN high in every legal state")
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg {', '.join(inputs)}, CLK, EN;", "    wire CO, CO_N;",
             f"    {CELL} dut ({', '.join(f'.{name}({name})' for name in inputs + ['CLK', 'EN', 'CO', 'CO_N'])});",
             "    initial begin", "        CLK = 0;", "        EN = 1;"]
    for state in states:
        lines += [f"        {name} = 1'b{state[name]};" for name in inputs]
        lines += ["        #5 $display(\"low %b %b\", CO, CO_N);", "        CLK = 1;",
                  "        #5 $display(\"high %b %b\", CO, CO_N);", "        CLK = 0;"]
    lines += ["        #5 $display(\"low %b %b\", CO, CO_N);", "        $finish;", "    end", "endmodule"]
    output = simulate(model, lines, tmp_path)
    found = re.findall(r"^(low|high) ([01x]) ([01x])$", output, re.M)
    print(f"{len(states)} legal states simulated, {len(found)} lines read")
    assert len(found) == 2 * len(states) + 1
    highs = [line for line in found if line[0] == "high"]
    assert all(line[1:] == ("1", "1") for line in found if line[0] == "low" and line != found[0])
    for state, (_, co, co_n) in zip(states, highs):
        assert (int(co), int(co_n)) == (carry(state), 1 - carry(state)), state


def test_verilog_keeps_its_decision_over_a_second_enable_rise(clocked_text, tmp_path):
    model = verilog.model(PLAN, clocked_view(tmp_path, clocked_text))
    first = {"A1": 0, "B1": 1, "A0": 1, "B0": 0, "CI": 1}
    second = {**first, "CI": 0}
    assert (carry(first), carry(second)) == (1, 0)
    inputs = [port.name for port in PLAN.inputs if port.name not in ("CLK", "EN")]

    def levels(state: dict[str, int]) -> list[str]:
        return [f"        {name} = 1'b{state[name] if name in state else 1 - state[name[:-2]]};" for name in inputs]

    # decide on the first EN rise, split the carry pair the other way, then pulse EN with CLK still high
    print("CLK rises with EN low, EN rises, CI falls, EN falls and rises again, then a new CLK phase")
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg {', '.join(inputs)}, CLK, EN;", "    wire CO, CO_N;",
             f"    {CELL} dut ({', '.join(f'.{name}({name})' for name in inputs + ['CLK', 'EN', 'CO', 'CO_N'])});",
             "    initial begin", "        CLK = 0;", "        EN = 0;", *levels(first),
             "        #5 CLK = 1;", "        #20 EN = 1;", "        #1 $display(\"first %b %b\", CO, CO_N);",
             "        #2;", *[line for line in levels(second) if " CI" in line],
             "        #2 EN = 0;", "        #2 EN = 1;", "        #1 $display(\"second %b %b\", CO, CO_N);",
             "        #5 CLK = 0;", "        EN = 0;", "        #1 $display(\"low %b %b\", CO, CO_N);",
             "        #5 CLK = 1;", "        #5 EN = 1;", "        #1 $display(\"next %b %b\", CO, CO_N);",
             "        $finish;", "    end", "endmodule"]
    output = simulate(model, lines, tmp_path)
    found = dict((name, (co, co_n)) for name, co, co_n in re.findall(r"^(\w+) ([01x]) ([01x])$", output, re.M))
    print(found)
    assert found == {"first": ("1", "0"), "second": ("1", "0"), "low": ("1", "1"), "next": ("0", "1")}


# datasheet of a clocked cell

@pytest.fixture(scope="module")
def clocked_libraries(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("lib")
    for number, corner in enumerate(SPEC_CORNERS.values()):
        text = liberty.write(LibraryFigures(corner, [clocked_cell(1.0 + number)]))
        (folder / f"{liberty.library_name(corner.name)}.lib").write_text(text)
    return folder


def test_datasheet_figures_of_a_clocked_cell(clocked_libraries):
    libraries = datasheet.load_libraries(clocked_libraries)
    rows = datasheet.figures(CELL, libraries)
    print("\n".join(f"  {row.corner} {row.arc}: rise {row.rise} fall {row.fall}" for row in rows))
    assert [(row.corner, row.arc) for row in rows] == [(corner, f"{clock} to {pin}") for corner in SPEC_CORNERS
                                                       for pin in ("CO", "CO_N") for clock in ("CLK", "EN")]
    i, j = grid.STATED
    typical = rows[[row.corner for row in rows].index(TYPICAL)]
    assert (typical.slew, typical.load) == (2.0, 80.0) and (i, j) == (2, 2)
    assert typical.rise == pytest.approx(1.2 + 0.22) and typical.fall == pytest.approx(0.6 + 0.22)
    assert typical.energy == pytest.approx(0.19 + 0.22 + 0.1 + 0.22)
    enable = next(row for row in rows if row.corner == TYPICAL and row.arc == "EN to CO")
    print(f"  EN to CO at {TYPICAL}: {enable}")
    assert enable.rise is None and enable.rise_transition is None
    assert enable.fall == pytest.approx(1.4 + 0.22) and enable.fall_transition == pytest.approx(0.06 + 0.22)
    assert enable.energy == pytest.approx(0.12 + 0.22)
    limits = datasheet.constraints(CELL, libraries)
    assert len(limits) == 3 * 10
    first = limits[0]
    print(f"  {first}")
    assert (first.pin, first.clock, first.setup_rise, first.setup_fall) == ("A1", "CLK", pytest.approx(0.28),
                                                                            pytest.approx(0.29))
    assert (first.hold_rise, first.hold_fall) == (pytest.approx(-0.17), pytest.approx(-0.18))
    assert {row.pin: row.clock for row in limits if row.pin.startswith("CI")} == {"CI": "EN", "CI_N": "EN"}
    assert "IQ = A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI)" in datasheet.function_text(PLAN)
    assert "CLK & EN rises" in datasheet.function_text(PLAN)


def test_datasheet_page_of_a_clocked_cell(clocked_libraries, tmp_path):
    import klayout.db
    print("laying out the datasheet page of the carry stage on a stand-in layout of double height")
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(235, 4)).insert(klayout.db.Box(0, 0, 24000, 8140))
    top.shapes(layout.layer(68, 5)).insert(klayout.db.Text("CLK", 240, 2000))
    top.shapes(layout.layer(68, 5)).insert(klayout.db.Text("EN", 720, 6000))
    layout.write(str(tmp_path / f"{CELL}.gds"))
    sheet = datasheet.lay_out(CELL, datasheet.load_libraries(clocked_libraries), tmp_path)
    path = tmp_path / "page.pdf"
    sheet.figure.savefig(path, metadata={"CreationDate": None})
    assert len(re.findall(rb"/Type\s*/Page\b", path.read_bytes())) == 1

    # the EN arcs and the constraints against EN are on the page, and the area is that of two rows
    texts = {name: [artist.get_text() for artist in artists if hasattr(artist, "get_text")]
             + [cell.get_text() for artist in artists for row in getattr(artist, "cells", []) for cell in row]
             for name, artists in sheet.blocks.items()}
    print(f"  {sheet.size} pt tables; title {texts['title']}")
    assert f"{PLAN.width:.1f} × 8.14 µm" in texts["title"][-1]
    assert "EN to CO" in texts["delay"] and "EN to CO_N" in texts["delay"] and "none" in texts["delay"]
    assert texts["constraints"].count("EN") == 3 and texts["constraints"].count("CLK") == 12


# whole characterisation of the schematic at one corner

# a reduced grid, so that the run takes about two minutes on 8 cores: the delay grid keeps three slews and loads
# (its probes need a centre), and the constraint grid keeps both ends of the slew index
SLEWS = (0.05, 0.1, 0.2)
LOADS = (1.0, 3.0, 8.0)
CONSTRAINT_SLEWS = (0.05, 2.0)


@pytest.fixture(scope="module")
def characterised(schematic, tmp_path_factory):
    work = tmp_path_factory.mktemp("characterise")
    print(f"characterising {CELL} from its schematic at {TYPICAL} on slews {SLEWS} ns, loads {LOADS} fF and "
          f"constraint slews {CONSTRAINT_SLEWS} ns")
    (library,) = flow.characterise([PLAN], [CORNER], schematic, work, WORKERS, work / "models", SLEWS,
                                   LOADS, CONSTRAINT_SLEWS)
    path = work / "typical.lib"
    path.write_text(liberty.write(library))
    return library, path


def test_characterised_library(characterised):
    library, path = characterised
    (cell,) = library.cells
    print(f"read {path} back and run OpenSTA and Yosys on it")
    view = liberty.load(path).cells[CELL]
    check_tools(path)
    assert view.flip_flops[0]["clocked_on"] == "CLK & EN" and len(view.constraints) == 20
    assert {(item.pin, item.related) for item in view.constraints if item.related == "EN"} == {("CI", "EN"),
                                                                                             ("CI_N", "EN")}
    assert [(arc.related, arc.pin, arc.kind) for arc in cell.arcs] == [
        ("CLK", "CO", "clocked"), ("CLK", "CO_N", "clocked"), ("EN", "CO", "enable"), ("EN", "CO_N", "enable")]
    for arc in cell.arcs:
        fall = arc.cell_fall.values
        rise = arc.cell_rise.values if arc.cell_rise else ()
        print(f"  {arc.related} to {arc.pin}: fall {fall[0][0]:.4f} to {fall[-1][-1]:.4f} ns, "
              + (f"precharge rise {rise[0][0]:.4f} to {rise[-1][-1]:.4f} ns, " if rise else "")
              + f"states {arc.states}")
        assert all(0.1 < value < 1.5 for row in fall + rise for value in row)
        assert all(row[0] < row[-1] for row in fall + rise)
        assert all(f"&{'EN' if arc.related == 'CLK' else 'CLK'}" in state for state in arc.states)

    # The rising EN and the rising CLK start the same evaluation, and sign-off simulates only the energy from CLK,
    # so the energy from EN is held to it: within 1.5 times either way, which a factor of 2 or a swapped edge misses.
    arcs = {(arc.related, arc.pin): arc for arc in cell.arcs}
    for pin in ("CO", "CO_N"):
        ratios = [enable / clock for enable_row, clock_row in zip(arcs[("EN", pin)].fall_energy.values,
                                                                   arcs[("CLK", pin)].fall_energy.values)
                  for enable, clock in zip(enable_row, clock_row)]
        print(f"  energy of the evaluation to {pin}, from EN over from CLK: {min(ratios):.2f} to {max(ratios):.2f}")
        assert all(1 / 1.5 < ratio < 1.5 for ratio in ratios)
    for item in cell.constraints[:4]:
        print(f"  {item.pin} {item.timing_type}: rise {item.rise_constraint.values} fall {item.fall_constraint.values}")
    capacitance = {pin.name: pin.capacitance for pin in cell.pins if pin.direction == "input"}
    print(f"  capacitances {capacitance}")
    assert capacitance["A1"] == pytest.approx(2 * capacitance["A0"], rel=0.1)
    assert capacitance["CLK"] > 4 * capacitance["A1"] and capacitance["EN"] > 4 * capacitance["A1"]
    assert len(cell.leakage) == 128 and all(value > 0 for _, value in cell.leakage)
    verilog.model(PLAN, liberty.load(path))


def plain_setup_run(folder: Path, schematic: Path, models: Path, state: dict[str, int], clock_slew: float,
                    data_slew: float, setups_ps: list[float]) -> list[tuple[float, float]]:
    """CO_N and the lowest CO after the rising EN, CLK having risen as in the characteriser with CI and CI_N both high,
    and CI_N falling each given time before EN, each setup in an ngspice run of its own, all at once."""
    vdd = CORNER.vdd
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    clock = 5.0
    end = clock + clock_ramp / 2 + 1.0

    def run(index: int, setup: float) -> tuple[float, float]:
        cross = clock - setup / 1000
        assert cross - data_ramp / 2 > 1.5, f"a setup of {setup} ps starts the CI edge before CLK has risen"
        lines = [f"* second simulation of a setup of {CELL}",
                 f".include {models}",
                 f".temp {CORNER.temp:g}", f".include {schematic / f'{CELL}.spice'}",
                 f"xdut {' '.join(port.name.lower() for port in PLAN.ports)} {CELL}",
                 f"vvpwr vpwr 0 {vdd}", f"vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
                 "cco co 0 8f", "ccon co_n 0 8f"]
        for name, level in state.items():
            if name not in ("CI", "CI_N"):
                lines.append(f"v{name.lower()} {name.lower()} 0 {level * vdd}")
        # CLK rises as in the characteriser's decks, because the bound depends on how CLK rose
        clock_start = flow.decks.START_NS
        clock_end = clock_start + flow.decks.ramp_ns(flow.decks.CLOCK_SLEW_NS)
        lines.append(f"vclk clk 0 pwl(0 0 {clock_start}n 0 {clock_end}n {vdd})")
        lines.append(f"ven en 0 pwl(0 0 {clock - clock_ramp / 2}n 0 {clock + clock_ramp / 2}n {vdd})")
        lines.append(f"vci ci 0 {vdd}")
        lines.append(f"vci_n ci_n 0 pwl(0 {vdd} {cross - data_ramp / 2}n {vdd} {cross + data_ramp / 2}n 0)")

        # The other output's dip near the bound decides the trial. On a 2 ns data edge, ngspice's own tolerances
        # at a 5 ps step passed it at least 6 ps of setup shorter than a 1 ps step did, so this run takes 1 ps.
        lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1", f"tran 1p {end + 0.05}n 0 1p",
                  f"meas tran right find v(co_n) at={end}n", f"meas tran other min v(co) from=0 to={end}n",
                  f"echo plain > plain{index}.txt", f"print right other >> plain{index}.txt", "quit", ".endc",
                  ".end"]
        (folder / f"plain{index}.sp").write_text("\n".join(lines) + "\n")
        run_tool(["ngspice", "-b", f"plain{index}.sp"], folder)
        text = (folder / f"plain{index}.txt").read_text()
        values = [float(value) for value in re.findall(r"=\s*(\S+)", text)]
        assert len(values) == 2, text
        return values[0], values[1]

    with ThreadPoolExecutor(len(setups_ps)) as executor:
        return list(executor.map(run, range(len(setups_ps)), setups_ps))


def test_setup_against_a_second_simulation(characterised, schematic, tmp_path):
    library, path = characterised
    models = include.write(CORNER.process, path.parent / "models")
    (cell,) = library.cells
    setup = next(item for item in cell.constraints if item.pin == "CI" and item.timing_type == "setup_rising")
    i, j = 0, 1
    value_ps = setup.rise_constraint.values[i][j] * 1000
    high = next(high for high in (value_ps - 5.0, value_ps / 1.1)
                if high + bisection.tolerance(high) == pytest.approx(value_ps))
    width = bisection.tolerance(high)
    state = next(state for state in clocked.deciding_states(PLAN, "CI") if state["CI"])
    short = value_ps - 2 * width - 2.0
    print(f"CI rise setup at EN slew {CONSTRAINT_SLEWS[i]} ns and data slew {CONSTRAINT_SLEWS[j]} ns: table "
          f"{value_ps:.2f} ps; a plain run at it and at {short:.2f} ps in state {logic.when(tuple(state.items()))}")
    (works, _), (disturbed, other) = plain_setup_run(tmp_path, schematic, models, state, CONSTRAINT_SLEWS[i],
                                                     CONSTRAINT_SLEWS[j], [value_ps, short])
    print(f"  at the table value CO_N is at {works:.3f} V; {short:.2f} ps gives CO_N {disturbed:.3f} V with CO "
          f"down to {other:.3f} V")

    # a bound twice too large or too small, or one of the hold or of the other edge, misses this window of
    # two tolerances and 2 ps below the table value; the pair rests high at the CLK rise, so the bound may be
    # negative, a split that comes after EN
    assert abs(value_ps) > 100.0
    assert works < 0.1 * CORNER.vdd
    assert not (disturbed < 0.1 * CORNER.vdd and other > 0.9 * CORNER.vdd)


# user guide

def test_user_guide_states_the_search():
    from test_user_guide import GUIDE, numbers, read_table
    table = {item: cells[0] for item, cells in read_table(GUIDE.read_text(), "Setup and hold", 2).items()}
    print(f"reading the user guide's setup and hold table: {sorted(table)}")
    assert numbers(table["Grid"]) == list(grid.CONSTRAINT_SLEWS_NS)
    assert numbers(table["States"])[-3:] == [3, 4, 4]
    assert numbers(table["Trial"]) == [bisection.SETTLE_NS, bisection.PASS_SHARE * 100, bisection.PASS_SHARE * 100,
                                       flow.grids.LOADS_FF[grid.STATED[1]]]
    assert numbers(table["Search"]) == [bisection.RESOLUTION_PS, bisection.FINEST_PS]
    text = " ".join(GUIDE.read_text().split())
    for phrase in (f"no bracket within {bisection.MAX_TRIALS} trials and within {bisection.SPAN_PS / 1000:g} ns "
                   "of the CLK edge", "up to two grid points",
                   f"read {flow.decks.CLOCKED_LEAKAGE_NS:g} ns after it",
                   f"within {flow.LEAKAGE_SETTLED * 100:g} % with those at {flow.decks.CLOCKED_LEAKAGE_CHECK_NS:g} ns"):
        print(f"  looking for '{phrase}'")
        assert phrase in text
    assert flow.CONSTRAINT_POINTS == 2


# clocked leakage and arc decks

def leakage_runs(schematic: Path):
    """The clocked leakage deck and runs at the levels of the ff group, 10 pA from VPWR in every state."""
    job = flow.task(PLAN, CORNER, schematic, MODELS)
    deck, expected = flow.leakage_deck(job)
    runs = {}
    for key, names in expected.items():
        state = dict(deck.states[int(key)])
        falling = clocked.falling_output(PLAN, state) if state["CLK"] and state["EN"] else None
        run = {name: 0.0 for name in names}
        run.update({"v_co": 0.0 if falling == "CO" else CORNER.vdd, "v_co_n": 0.0 if falling == "CO_N" else CORNER.vdd,
                    "i_vpwr": -1e-11})
        if state["CLK"]:
            run.update({"early_vpwr": -1e-11, "early_vpb": 0.0})
        runs[key] = run
    return job, deck, runs


def test_clocked_leakage_states(schematic):
    job, deck, runs = leakage_runs(schematic)
    levels = sorted((dict(state)["CLK"], dict(state)["EN"]) for state in deck.states)
    print(f"{len(deck.states)} leakage states, the clock high in {sum(clock for clock, _ in levels)}")
    assert len(deck.states) == 128 and deck.clock == "CLK" and deck.watch == ("CO", "CO_N")
    assert all(levels.count(pair) == 32 for pair in ((0, 0), (0, 1), (1, 0), (1, 1)))
    text = deck.render()
    assert "vclk clk 0 pwl(" in text and text.count("\nop\n") == 64 and text.count("\ntran ") == 64
    flow.check_levels(job, deck, runs)
    found = flow.leakage(job, deck, runs)
    assert len(found) == 128 and all(value == pytest.approx(0.03) for _, value in found)


@pytest.mark.parametrize("share, accepted", [(0.0999, True), (0.1001, False)])
def test_clocked_leakage_level_limit(schematic, share, accepted):
    job, deck, runs = leakage_runs(schematic)
    index = next(index for index, state in enumerate(deck.states) if dict(state)["CLK"] and dict(state)["EN"])
    falling = clocked.falling_output(PLAN, dict(deck.states[index]))
    runs[str(index)][f"v_{falling.lower()}"] = share * CORNER.vdd
    other = "CO_N" if falling == "CO" else "CO"
    print(f"{falling} at {share * 100:.2f} % of the supply where it must be low: "
          f"{'accepted' if accepted else 'refused'}")
    if accepted:
        flow.check_levels(job, deck, runs)
        runs[str(index)][f"v_{other.lower()}"] = (1 - share) * CORNER.vdd
        flow.check_levels(job, deck, runs)
    else:
        with pytest.raises(GiselError, match="not low"):
            flow.check_levels(job, deck, runs)
        runs[str(index)][f"v_{falling.lower()}"] = 0.0
        runs[str(index)][f"v_{other.lower()}"] = (1 - share) * CORNER.vdd
        with pytest.raises(GiselError, match="not high"):
            flow.check_levels(job, deck, runs)


@pytest.mark.parametrize("moved, accepted", [(0.0199, True), (0.0201, False), (-0.0201, False)])
def test_clocked_leakage_settling_limit(schematic, moved, accepted):
    job, deck, runs = leakage_runs(schematic)
    index = next(index for index, state in enumerate(deck.states) if dict(state)["CLK"])
    runs[str(index)]["early_vpwr"] = -1e-11 * (1 + moved)
    print(f"a VPWR current that moved by {moved * 100:.2f} % in the last 5 ns is "
          f"{'accepted' if accepted else 'refused'}")
    if accepted:
        flow.check_levels(job, deck, runs)
    else:
        with pytest.raises(GiselError, match="has not settled"):
            flow.check_levels(job, deck, runs)


def test_clocked_arc_decks_load_both_outputs(schematic):
    job = flow.task(PLAN, CORNER, schematic, MODELS)
    for arc in job.arcs:
        items = flow.arc_decks(job, arc, list(range(len(arc.states))), job.grid.probes(), "probe")
        print(f"{len(items)} probe decks of {arc.related} to {arc.pin}, "
              f"{[len(deck.transients) for deck, _ in items]} transients")
        assert sum(len(deck.transients) for deck, _ in items) == 16 * 5
        assert all(len(deck.transients) <= flow.CLOCKED_ARC_TRANSIENTS for deck, _ in items)
        text = items[0][0].render()
        assert "alter @cload_co[capacitance] = " in text and "alter @cload_co_n[capacitance] = " in text
        edges = clocked.EDGES if arc.related == "CLK" else clocked.ENABLE_EDGES
        assert all(deck.edges == edges for deck, _ in items)
