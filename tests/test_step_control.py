"""Step control and model include of the characteriser against reference runs"""

import os
from dataclasses import replace

import pytest

from gisel import cells
from gisel.characterise import accuracy, bisection, flow, include, pool
from gisel.characterise import deck as decks
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import GiselError
from gisel.views import spice

CORNER = SPEC_CORNERS[TYPICAL]
INVERTER = cells.get("gisel_inv_1")
CARRY = cells.get("gisel_carry2_1")

# One point of each kind. The arcs take the slowest input slew with the smallest load, where probes of the
# extracted cells at the three corners showed the largest differences; the searches take a 0.5 ns CLK slew with a
# 0.05 ns data edge.
ARC_POINT = (5, 0)
SEARCH_POINT = (1, 0)

TRANSIENT_KINDS = {"delay": "time", "slew": "time", "qin": "charge", "qsupply": "charge"}

# the characteriser's largest step with ngspice's own tolerances, which the comparison must refuse
COARSE = decks.Step(decks.STEP.tstep_ps, decks.STEP.tmax_ps, decks.REFERENCE.trtol, decks.REFERENCE.chgtol)


# decks of each kind, each with the characteriser's step and with the reference step

def arc_deck(job: flow.Task, state: int) -> decks.Deck:
    arc = job.arcs[0]
    (deck, _), = flow.arc_decks(job, arc, [state], [ARC_POINT], "accuracy")
    return deck


def search_deck(job: flow.Task) -> bisection.ConstraintDeck:
    """The first setup and hold search of CI at the search point."""
    for deck, _ in flow.constraint_decks(job):
        first = deck.searches[0]
        if deck.pin == "CI" and tuple(int(part) for part in first.key.split("_")[2:4]) == SEARCH_POINT:
            return replace(deck, searches=deck.searches[:2], charges=())
    raise AssertionError(f"no constraint deck of CI starts at grid point {SEARCH_POINT}")


def leakage_deck(job: flow.Task) -> decks.Deck:
    """The clocked leakage deck in its first state with the clock high."""
    deck, _ = flow.leakage_deck(job)
    state = next(state for state in deck.states if dict(state)[CARRY.clocked.clock])
    return replace(deck, states=(state,))


def expected(deck) -> dict[str, list[str]]:
    if isinstance(deck, bisection.ConstraintDeck):
        return deck.expected()
    if deck.transients:
        return {transient.key: decks.run_names(deck) for transient in deck.transients}
    return {str(index): decks.run_names(deck) + decks.settled_names() for index in range(len(deck.states))}


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[tuple[str, str], tuple]:
    """Each kind's deck run with the characteriser's step and with the reference, and the combinational sweep also
    with the coarse step, all in one pool."""
    folder = tmp_path_factory.mktemp("step")
    for plan in (INVERTER, CARRY):
        (folder / f"{plan.name}.spice").write_text(spice.schematic(plan))
    models = include.write(CORNER.process, folder / "models")
    inverter = flow.task(INVERTER, CORNER, folder, models)
    carry = flow.task(CARRY, CORNER, folder, models)
    kinds = {"combinational sweep": arc_deck(inverter, 0), "clocked arc": arc_deck(carry, 0),
             "setup and hold search": search_deck(carry), "clocked leakage": leakage_deck(carry)}
    steps = {"step": decks.STEP, "reference": decks.REFERENCE, "coarse": COARSE}
    jobs = []
    for name, deck in kinds.items():
        for label, step in steps.items():
            if label != "coarse" or name == "combinational sweep":
                chosen = replace(deck, step=step, label=f"{deck.label} {label}")
                jobs.append(((name, label), (chosen, expected(chosen))))

    # the combinational sweep once more on the kit's whole library
    whole = folder / "whole.spice"
    whole.write_text(f"* the kit's whole library\n.lib {include.kit_folder() / include.LIBRARY} {CORNER.process}\n")
    chosen = replace(kinds["combinational sweep"], models=whole, label="A-Y accuracy whole library")
    jobs.append((("combinational sweep", "whole library"), (chosen, expected(chosen))))
    print(f"running {len(jobs)} decks: {', '.join(kinds)}, each with a {decks.STEP.tmax_ps:g} ps and a "
          f"{decks.REFERENCE.tmax_ps:g} ps largest step, and the first on the kit's whole library")
    found = pool.run([job for _, job in jobs], folder / "work", os.cpu_count() or 1)
    return {key: (job[0], result) for (key, job), result in zip(jobs, found)}


def transient_figures(deck: decks.Deck, found: dict) -> dict[str, dict[str, float]]:
    """Delay, slew, input charge and supply charge of each edge, as figures named by kind."""
    figures = {}
    for transient in deck.transients:
        run = found[transient.key]
        for edge in range(len(deck.edges)):
            supply = sum(run[f"q{name.lower()}{edge}"] for name in decks.POWER)
            figures[f"{transient.key} edge {edge}"] = {"delay": run[f"delay{edge}"], "slew": run[f"slew{edge}"],
                                                       "qin": run[f"qin{edge}"], "qsupply": supply}
    return figures


def report(kind: str, found: list[accuracy.Difference], summary: list[str]) -> None:
    """Print the largest difference of each figure, and keep it for the end of the run."""
    for name in sorted({item.figure for item in found}):
        item = max((item for item in found if item.figure == name), key=lambda item: item.share)
        line = (f"step control, {kind}: {name} {item.value:.6g} against {item.reference:.6g} in run {item.run}, "
                f"{item.share * 100:.0f} % of its bound")
        print(f"  {line}")
        summary.append(line)


@pytest.mark.parametrize("kind", ["combinational sweep", "clocked arc"])
def test_transients_within_their_bounds(runs, kind, summary):
    compared = transient_differences(runs, kind, "step", summary)
    assert all(item.share <= 1 for item in compared)


def test_coarse_step_refused(runs, summary):
    compared = transient_differences(runs, "combinational sweep", "coarse", summary)
    assert compared[0].share > 1


def transient_differences(runs, kind: str, label: str, summary: list[str]) -> list[accuracy.Difference]:
    deck, found = runs[(kind, label)]
    reference_deck, reference = runs[(kind, "reference")]
    print(f"{kind}: {deck.label} against {reference_deck.label}")
    compared = accuracy.differences(transient_figures(deck, found), transient_figures(reference_deck, reference),
                                    TRANSIENT_KINDS)
    report(kind if label == "step" else f"{kind} with the {label} step", compared, summary)
    return compared


def test_searches_within_their_bounds(runs, summary):
    deck, found = runs[("setup and hold search", "step")]
    reference_deck, reference = runs[("setup and hold search", "reference")]
    print(f"setup and hold search: {deck.label} against {reference_deck.label}")
    bounds = {search.key: {"bound": bisection.bound(deck, search, found[search.key]) * 1e-9}
              for search in deck.searches}
    expected_bounds = {search.key: {"bound": bisection.bound(reference_deck, search, reference[search.key]) * 1e-9}
                       for search in reference_deck.searches}
    compared = accuracy.differences(bounds, expected_bounds, {"bound": "time"})
    report("setup and hold search", compared, summary)
    assert {search.kind for search in deck.searches} == {"setup", "hold"}
    assert all(item.share <= 1 for item in compared)


def test_clocked_leakage_within_its_bound(runs, summary):
    deck, found = runs[("clocked leakage", "step")]
    reference_deck, reference = runs[("clocked leakage", "reference")]
    job = flow.task(CARRY, CORNER, deck.netlist.parent, deck.models)
    print(f"clocked leakage: {deck.label} against {reference_deck.label}")
    flow.check_levels(job, deck, found)
    powers = {state: {"leakage": power} for state, power in flow.leakage(job, deck, found)}
    expected_powers = {state: {"leakage": power} for state, power in flow.leakage(job, reference_deck, reference)}
    compared = accuracy.differences(powers, expected_powers, {"leakage": "charge"})
    report("clocked leakage", compared, summary)
    assert all(item.share <= 1 for item in compared)


def test_include_gives_the_whole_library_delay(runs, summary):
    deck, found = runs[("combinational sweep", "step")]
    _, whole = runs[("combinational sweep", "whole library")]
    (transient,) = deck.transients
    delays = {"include": found[transient.key]["delay1"], "whole": whole[transient.key]["delay1"]}
    line = (f"model include: A to Y rise of gisel_inv_1 at grid point {ARC_POINT}, {delays['include'] * 1e12:.3f} "
            f"ps with the include and {delays['whole'] * 1e12:.3f} ps with the kit's whole library")
    print(line)
    summary.append(line)
    assert delays["include"] > 0
    assert delays["include"] == pytest.approx(delays["whole"], rel=1e-3)


# the comparison itself

def one(value: float, reference: float, kind: str = "time") -> accuracy.Difference:
    (item,) = accuracy.differences({"run": {"figure": value}}, {"run": {"figure": reference}}, {"figure": kind})
    return item


@pytest.mark.parametrize("value, reference, kind, within", [
    (50.99e-12, 50e-12, "time", True),
    (51.01e-12, 50e-12, "time", False),
    (48.99e-12, 50e-12, "time", False),
    (302.9e-12, 300e-12, "time", True),
    (303.1e-12, 300e-12, "time", False),
    (296.9e-12, 300e-12, "time", False),
    (1.0199e-14, 1e-14, "charge", True),
    (1.0201e-14, 1e-14, "charge", False),
    (-0.9799e-14, -1e-14, "charge", False),
    (-0.9801e-14, -1e-14, "charge", True),
])
def test_bounds_of_the_comparison(value, reference, kind, within):
    item = one(value, reference, kind)
    print(f"{kind} {value:.6g} against {reference:.6g}: {item.share * 100:.1f} % of its bound")
    assert (item.share <= 1) == within


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    runs = {"a": {"delay": 100.5e-12}, "b": {"delay": 102e-12}}
    reference = {"a": {"delay": 100e-12}, "b": {"delay": 100e-12}}
    if order:
        runs, reference = dict(reversed(runs.items())), dict(reversed(reference.items()))
    found = accuracy.differences(runs, reference, {"delay": "time"})
    chosen = accuracy.worst(found, "time")
    print(f"order {order}: worst is run {chosen.run} at {chosen.share * 100:.0f} % of its bound")
    assert chosen.run == "b" and found[0].run == "b"


@pytest.mark.parametrize("runs, reference, kinds, words", [
    ({}, {}, {"delay": "time"}, "holds no runs"),
    ({}, {"a": {"delay": 1e-10}}, {"delay": "time"}, "run a of the reference is missing"),
    ({"a": {}}, {"a": {"delay": 1e-10}}, {"delay": "time"}, "lacks delay"),
    ({"a": {"delay": 1e-10}}, {"a": {}}, {"delay": "time"}, "lacks delay in the reference"),
    ({"a": {"delay": 1e-10}, "b": {"delay": 1e-10}}, {"a": {"delay": 1e-10}}, {"delay": "time"}, "no reference"),
    ({"a": {"delay": float("nan")}}, {"a": {"delay": 1e-10}}, {"delay": "time"}, "not a number"),
    ({"a": {"q": 1e-15}}, {"a": {"q": 0.0}}, {"q": "charge"}, "is zero"),
    ({"a": {"q": 1e-15}}, {"a": {"q": 1e-15}}, {"q": "energy"}, "neither time nor charge"),
])
def test_missing_or_garbled_comparison_refused(runs, reference, kinds, words):
    print(f"refusing {runs} against {reference}: {words}")
    with pytest.raises(GiselError, match=words):
        accuracy.differences(runs, reference, kinds)


def test_worst_of_no_figure_refused():
    with pytest.raises(GiselError, match="no figure of kind charge"):
        accuracy.worst([one(1e-10, 1e-10)], "charge")

