"""Side states kept after the probes"""

from pathlib import Path

import pytest

from gisel import corners, logic
from gisel.characterise import deck, flow
from gisel.tech import GiselError

TYPICAL = corners.SPEC_CORNERS[corners.TYPICAL]
STATES = ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))
EDGES = (("rise", "fall"), ("fall", "rise"))
POINTS = ((0, 0), (5, 5))
LOAD_FF = 1.0

# a state's figures at (0, 0) in ns, pJ and fC, by output edge, and for a charge by input edge
BASE = {"delay_rise": 0.30, "delay_fall": 0.20, "slew_rise": 0.25, "slew_fall": 0.15, "energy_rise": 0.010,
        "energy_fall": 0.008, "charge_rise": 5.0, "charge_fall": 4.5}


def probe_deck(transients: tuple[deck.Transient, ...]) -> deck.Deck:
    return deck.Deck("probe_oai21", TYPICAL, "A-Y probe", Path("probe_oai21.spice"), Path("sky130A_tt.spice"),
                     ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B", "C"), ("Y",), "A", "Y", EDGES,
                     transients)


NAMES = deck.run_names(probe_deck((deck.Transient("0_0_0", STATES[0], 0.05, LOAD_FF, 3.2),)))


def arc() -> logic.Arc:
    return logic.Arc("A", "Y", "negative_unate", STATES)


def run(figures: dict[str, float]) -> dict[str, float]:
    """A settled run whose input rises, so Y falls, then falls, so Y rises, with the given figures."""
    vdd = TYPICAL.vdd
    found = {name: 0.0 for name in NAMES}
    for index, (input_edge, output_edge) in enumerate(EDGES):
        load = LOAD_FF * 1e-15 * vdd * vdd if output_edge == "rise" else 0.0
        charge = figures[f"charge_{input_edge}"] * 1e-15
        found.update({f"delay{index}": figures[f"delay_{output_edge}"] * 1e-9,
                      f"slew{index}": figures[f"slew_{output_edge}"] * 1e-9,
                      f"qvpwr{index}": -(figures[f"energy_{output_edge}"] * 1e-12 + load) / vdd,
                      f"qin{index}": -charge if input_edge == "rise" else charge,
                      f"vout{index}": vdd if output_edge == "rise" else 0.0})
    return found


def probe(states: dict[int, dict[str, float]], order: tuple[int, ...] = (0, 1)) -> list[tuple[deck.Deck, dict]]:
    """One probe deck with a run per probe point and state; each step of the slew index adds 0.1 ns to a time and
    10 % to an energy or charge."""
    transients, runs = [], {}
    for i, j in POINTS:
        for index in order:
            key = f"{i}_{j}_{index}"
            transients.append(deck.Transient(key, STATES[index], 0.05, LOAD_FF, 3.2))
            runs[key] = run({name: value + 0.1 * i if name.startswith(("delay", "slew")) else value * (1 + 0.1 * i)
                             for name, value in states[index].items()})
    return [(probe_deck(tuple(transients)), runs)]


def test_fake_run_gives_its_figures():
    print("reading the figures back from a made-up run")
    ((item, runs),) = probe({0: BASE, 1: BASE})
    found = {}
    for edge in flow.edges(item, item.transients[0], runs[item.transients[0].key]):
        found.update(flow.largest(0, 0, edge))
    assert found == pytest.approx(BASE)


@pytest.mark.parametrize("only", [0, 1])
@pytest.mark.parametrize("figure", [name for name in BASE if name.startswith(flow.KEPT_FIGURES)])
def test_state_greatest_in_one_figure_kept(figure, only):
    other = 1 - only
    print(f"state {only} is greatest only in {figure}, state {other} in every other figure")
    states = {only: dict(BASE), other: {name: value * 1.2 for name, value in BASE.items()}}
    states[only][figure] = BASE[figure] * 1.3
    assert flow.keep_states(arc(), probe(states)) == [0, 1]


def test_slowest_in_slew_and_in_delay_both_kept():
    print("state 1 has the slower rise transition, state 0 the slower rise delay, as on the full adder's sum")
    states = {0: dict(BASE), 1: dict(BASE)}
    states[0]["delay_rise"] = 0.35
    states[1]["slew_rise"] = 0.30
    for name in ("delay_fall", "slew_fall", "energy_rise", "energy_fall", "charge_rise", "charge_fall"):
        states[0][name] *= 1.1
    assert flow.keep_states(arc(), probe(states)) == [0, 1]
    states[1]["slew_rise"] = BASE["slew_rise"]
    assert flow.keep_states(arc(), probe(states)) == [0]


@pytest.mark.parametrize("figure", ["energy_rise", "charge_fall"])
def test_state_greatest_only_in_energy_or_charge_dropped(figure):
    print(f"state 1 is greatest only in {figure}, which does not choose the swept states")
    states = {0: {name: value * 1.2 for name, value in BASE.items()}, 1: dict(BASE)}
    states[1][figure] = BASE[figure] * 1.3
    assert flow.keep_states(arc(), probe(states)) == [0]


@pytest.mark.parametrize("greater", [0, 1])
def test_state_greatest_in_nothing_dropped(greater):
    print(f"state {greater} is greater in every figure at both probe points, so only it is kept")
    states = {1 - greater: BASE, greater: {name: value * 1.05 for name, value in BASE.items()}}
    assert flow.keep_states(arc(), probe(states)) == [greater]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_states_keep_the_first(order):
    print(f"two equal states, run in the order {order}, keep state 0")
    assert flow.keep_states(arc(), probe({0: BASE, 1: BASE}, order)) == [0]


def test_state_greater_by_a_hair_kept():
    print("state 1 equals state 0 but for a rise transition 1 fs longer")
    states = {0: {name: value * 1.05 for name, value in BASE.items()}, 1: dict(BASE)}
    states[1] = dict(states[0])
    states[1]["slew_rise"] += 1e-6
    assert flow.keep_states(arc(), probe(states)) == [0, 1]


def test_state_missing_at_one_point_refused():
    print("refusing probes in which state 1 was never run at (5, 5)")
    ((item, runs),) = probe({0: BASE, 1: BASE})
    cut = probe_deck(tuple(transient for transient in item.transients if transient.key != "5_5_1"))
    with pytest.raises(GiselError, match=r"at grid point \(5, 5\) is missing in B&!C"):
        flow.keep_states(arc(), [(cut, runs)])


def test_no_probe_refused():
    print("refusing to keep states without a probe run")
    with pytest.raises(GiselError, match="no probe run"):
        flow.keep_states(arc(), [])
