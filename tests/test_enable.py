"""Carry stage with an enable pin: arcs, constraints, Liberty and Verilog"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from gisel import datasheet, logic
from gisel.characterise import bisection, clocked, flow
from gisel.characterise import deck as decks
from gisel.corners import SPEC_CORNERS, Corner
from gisel.figures import LibraryFigures
from gisel.tech import GiselError
from gisel.views import liberty, spice, verilog
from test_clocked import (CELL, CORNER, MODELS, PLAN, carry, clocked_cell, drop_group, leakage_runs, simulate,
                          synthetic_runs)

OPERANDS = ("A1", "B1", "A0", "B0", "A1_N", "B1_N", "A0_N", "B0_N")
CARRY_PAIR = ("CI", "CI_N")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("extracted")
    (folder / f"{CELL}.spice").write_text(spice.schematic(PLAN))
    return folder


@pytest.fixture(scope="module")
def job(schematic) -> flow.Task:
    return flow.task(PLAN, CORNER, schematic, MODELS)


# arcs and constraint lists

def test_clock_pins_and_data_pins():
    print(f"clock pins {clocked.clock_pins(PLAN)}, data pins {clocked.data_pins(PLAN)}")
    assert clocked.clock_pins(PLAN) == ["CLK", "EN"]
    assert clocked.data_pins(PLAN) == list(OPERANDS[:4]) + ["CI"] + list(OPERANDS[4:]) + ["CI_N"]
    assert clocked.clocked_on(PLAN) == "CLK & EN"
    assert {pin: clocked.constraint_clock(PLAN, pin) for pin in clocked.data_pins(PLAN)} == {
        **{pin: "CLK" for pin in OPERANDS}, **{pin: "EN" for pin in CARRY_PAIR}}


def test_arcs_hold_the_other_clock_pin_high(job):
    for arc in job.arcs:
        other = "EN" if arc.related == "CLK" else "CLK"
        levels = {dict(state)[other] for state in arc.states}
        print(f"{arc.related} to {arc.pin}: {len(arc.states)} states, {other} at {levels}")
        assert levels == {1} and all(arc.related not in dict(state) for state in arc.states)
    assert sorted((arc.related, arc.pin) for arc in job.arcs) == [("CLK", "CO"), ("CLK", "CO_N"), ("EN", "CO"),
                                                                  ("EN", "CO_N")]


def test_enable_arc_deck_ramps_the_clock_first(job):
    arc = next(arc for arc in job.arcs if arc.related == "EN")
    ((deck, expected),) = flow.arc_decks(job, arc, [0], [(0, 0)], "test")
    (transient,) = deck.transients
    ramp_end = decks.START_NS + decks.ramp_ns(decks.HELD_CLOCK_SLEW_NS)
    print(f"EN to {arc.pin}: CLK ramps up by {ramp_end:.3f} ns, EN rises at {transient.edges_ns[0]:.3f} ns and "
          f"falls at {transient.edges_ns[1]:.3f} ns, edges {deck.edges}")
    assert deck.clock == "CLK" and deck.edges == clocked.ENABLE_EDGES
    assert transient.edges_ns[0] == pytest.approx(ramp_end + decks.HELD_SETTLE_NS, abs=1e-4)
    text = deck.render()
    assert f"alter @vclk[pwl] = [ 0 0 {decks.seconds(decks.START_NS)} 0 {decks.seconds(ramp_end)} 3 ]" in text
    assert "meas tran delay0 " in text and "meas tran delay1 " not in text and "meas tran qin1 " in text
    assert f"ivpwrstart find i(vvpwr) at={decks.number(transient.edges_ns[0])}n" in text
    assert expected[transient.key] == decks.run_names(deck) and "delay1" not in expected[transient.key]

    # the clock arcs keep EN at a constant high level and start at once
    clock_arc = next(arc for arc in job.arcs if arc.related == "CLK")
    ((deck, _),) = flow.arc_decks(job, clock_arc, [0], [(0, 0)], "test")
    assert deck.clock == "" and deck.transients[0].edges_ns[0] == decks.START_NS
    assert "alter @ven[dc] = 3" in deck.render()


def enable_run(job: flow.Task, held_volts: float) -> tuple[decks.Deck, decks.Transient, dict[str, float]]:
    arc = next(arc for arc in job.arcs if arc.related == "EN")
    ((deck, expected),) = flow.arc_decks(job, arc, [0], [(0, 0)], "test")
    (transient,) = deck.transients
    run = {name: 0.0 for name in expected[transient.key]}
    run.update({"delay0": 2e-10, "slew0": 3e-11, "qin0": -4.9e-14, "qin1": 4.2e-14, "vout0": 0.0,
                "vout1": held_volts})
    return deck, transient, run


@pytest.mark.parametrize("share, accepted", [(0.0099, True), (0.0101, False)])
def test_output_must_hold_after_the_falling_enable(job, share, accepted):
    print(f"the output at {share * 100:.2f} % of the supply at the end of the falling EN: "
          f"{'accepted' if accepted else 'refused'}")
    deck, transient, run = enable_run(job, share * CORNER.vdd)
    if accepted:
        first, second = flow.edges(deck, transient, run)
        assert (first.delay_ns, second.delay_ns, second.slew_ns) == (pytest.approx(0.2), None, None)
        assert (first.charge_fc, second.charge_fc) == (pytest.approx(-49.0), pytest.approx(42.0))
    else:
        with pytest.raises(GiselError, match="not settled at 0 V"):
            flow.edges(deck, transient, run)


def test_enable_tables_fall_only(job):
    deck, transient, run = enable_run(job, 0.0)
    arc = next(arc for arc in job.arcs if arc.related == "EN")
    slow = dict(run, delay0=3e-10)
    sweep = []
    for i, j in job.grid.points():
        for index, values in ((0, run), (1, slow)):
            item = replace(transient, key=f"{i}_{j}_{index}", state=arc.states[index])
            sweep.append((replace(deck, transients=(item,)), {item.key: values}))
    figures, charges = flow.tables(job, arc, sweep)
    print(f"EN to {arc.pin}: kind {figures.kind}, states {figures.states}, charges {charges}")
    assert figures.kind == "enable" and figures.cell_rise is None and figures.rise_energy is None
    assert figures.cell_fall.values[0][0] == pytest.approx(0.3)
    assert charges == {"rise": pytest.approx(49.0), "fall": pytest.approx(42.0)}


def test_constraints_of_each_pin_against_one_clock_pin(job):
    items = flow.constraint_decks(job)
    against = {}
    for deck, _ in items:
        against.setdefault(deck.pin, set()).add(deck.clock)
        levels = {dict(search.state).get("EN" if deck.clock == "CLK" else "CLK") for search in deck.searches}
        assert levels == {1}
        assert deck.ramped == ("CLK" if deck.clock == "EN" else "")
    print(f"constraint decks by pin: {against}")
    assert against == {"A1": {"CLK"}, "B1": {"CLK"}, "A0": {"CLK"}, "B0": {"CLK"}, "CI": {"EN"}}
    searches = sum(len(deck.searches) for deck, _ in items)
    print(f"{len(items)} decks of {searches} searches, as many as one clock pin for every pair gives")
    assert len(items) == 5 * 3 * 2 and searches == 5 * 9 * 16

    figures, _, _ = flow.constraint_tables(job, synthetic_runs(items, {}))
    found = {}
    for item in figures:
        found.setdefault(item.pin, set()).add(item.related)
    assert found == {**{pin: {"CLK"} for pin in OPERANDS}, **{pin: {"EN"} for pin in CARRY_PAIR}}


def test_enable_search_deck_ramps_the_clock_first(job):
    deck = next(deck for deck, _ in flow.constraint_decks(job) if deck.pin == "CI" and deck.charges)
    text = deck.render()
    ramp_end = decks.START_NS + decks.ramp_ns(decks.CLOCK_SLEW_NS)
    print(f"{deck.label}: CLK ramps up by {ramp_end:.3f} ns, searches start at {deck.origin_ns:.3f} ns")
    assert deck.origin_ns == pytest.approx(ramp_end + decks.HELD_SETTLE_NS, abs=1e-4)
    assert f"let s_clock = {decks.number(deck.origin_ns)} + s_lead" in text
    charge = text[text.index("* charge run"):text.index("* search")]
    search = text[text.index("* search"):]
    assert f"alter @vclk[pwl] = [ 0 0 {decks.seconds(decks.START_NS)} 0 {decks.seconds(ramp_end)} 0 ]" in charge
    assert f"alter @vclk[pwl] = [ 0 0 {decks.seconds(decks.START_NS)} 0 {decks.seconds(ramp_end)} 3 ]" in search
    assert "alter @ven[pwl]" in search and "@vclk[dc]" not in text

    # a search that would not hold the ramped clock high is refused
    low = replace(deck.searches[0], state=tuple((name, 0 if name == "CLK" else value)
                                                for name, value in deck.searches[0].state))
    with pytest.raises(GiselError, match="does not hold CLK high"):
        replace(deck, searches=(low,) + deck.searches[1:])


def test_clocked_plan_with_split_pair_refused(monkeypatch):
    print("refusing a plan whose carry pair is timed against two clock pins, and a family with no such pins")
    monkeypatch.setitem(liberty.ENABLE_TIMED, "carry2", ("CI",))
    with pytest.raises(GiselError, match="its complement CI_N is not"):
        clocked.arcs(PLAN)
    with pytest.raises(GiselError, match="family other names no data pins that are timed against the enable EN"):
        clocked.arcs(replace(PLAN, family="other"))


# leakage states

def test_leakage_with_enable_low_holds_both_outputs_high(schematic):
    job, deck, runs = leakage_runs(schematic)
    flow.check_levels(job, deck, runs)
    index = next(index for index, state in enumerate(deck.states) if dict(state)["CLK"] and not dict(state)["EN"])
    state = dict(deck.states[index])
    print(f"state {logic.when(deck.states[index])}: an output low with EN low is refused")
    runs[str(index)][f"v_{clocked.falling_output(PLAN, state).lower()}"] = 0.0
    with pytest.raises(GiselError, match="not high"):
        flow.check_levels(job, deck, runs)


def test_area_from_the_double_height(job):
    cell = clocked_cell()
    figures = flow.cell_figures(job, [(arc, {"rise": 3.0, "fall": 3.0}) for arc in cell.arcs], (("", 1.0),),
                                {pin: {"rise": 2.0, "fall": 2.0} for pin in clocked.data_pins(PLAN)})
    print(f"area {figures.area} um2 from {PLAN.width} um x {PLAN.height} um")
    assert PLAN.height == pytest.approx(8.14)
    assert figures.area == pytest.approx(PLAN.width * 8.14)
    assert {pin.name for pin in figures.pins if pin.clock} == {"CLK", "EN"}


# Liberty reader

@pytest.fixture(scope="module")
def enable_text() -> str:
    print("writing a library of the carry stage with its EN arcs")
    return liberty.write(LibraryFigures(Corner("tt_025C_3v30", "tt", 3.3, 25.0), [clocked_cell()]))


def load_text(text: str, tmp_path: Path) -> liberty.LibraryView:
    path = tmp_path / "changed.lib"
    path.write_text(text)
    return liberty.load(path)


def against_clk(text: str) -> str:
    """The library with both constraint groups of CI and of CI_N against CLK."""
    for pin in CARRY_PAIR:
        start = text.index(f'pin ("{pin}")')
        end = text.index("pin (", start + 1)
        text = text[:start] + text[start:end].replace('related_pin : "EN";', 'related_pin : "CLK";') + text[end:]
    return text


def test_enable_library_reads_and_fits_the_plan(enable_text, tmp_path):
    view = load_text(enable_text, tmp_path)
    cell = view.cells[CELL]
    liberty.check_plan(cell, PLAN, "written")
    print(f"clocked on {cell.flip_flops[0]['clocked_on']}, clocks {cell.clocks}")
    assert cell.clocks == ("CLK", "EN") and cell.flip_flops[0]["clocked_on"] == "CLK & EN"


def replace_after(text: str, after: str, old: str, new: str) -> str:
    """The text with the first `old` after the first `after` replaced."""
    start = text.index(after)
    return text[:start] + text[start:].replace(old, new, 1)


def drop_enclosing(text: str, marker: str, opening: str = "timing () {") -> str:
    """The text without the lines of the group that opens with `opening` and encloses the first `marker`."""
    start = text.rindex("\n", 0, text.rindex(opening, 0, text.index(marker))) + 1
    depth, position = 0, start
    while True:
        brace = re.compile(r"[{}]").search(text, position)
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
        if not depth:
            return text[:start] + text[text.index("\n", position) + 1:]


EN_TIMING = 'related_pin : "EN";\n                timing_sense'
EN_POWER = 'internal_power () {\n                related_pin : "EN"'

READER_REFUSALS = {
    "clocked_on without EN": (lambda text: text.replace('clocked_on : "CLK & EN";', 'clocked_on : "CLK";'),
                              "EN marked clock : true but not in clocked_on"),
    "EN not marked clock": (lambda text: replace_after(text, 'pin ("EN")', "clock : true;\n", ""),
                            "clocked_on names EN, which is no input marked clock"),
    "EN arc": (lambda text: drop_enclosing(text, EN_TIMING), "CO lacks its rising_edge arc from EN"),
    "EN fall_power": (lambda text: drop_group(text, r"fall_power \(", EN_POWER),
                      "rising_edge arc EN to CO lacks fall_power"),
    "CI against both": (lambda text: replace_after(text, 'pin ("CI")', 'related_pin : "EN";', 'related_pin : "CLK";'),
                        "CI has setup and hold against CLK and EN"),
    "CI against a data pin": (lambda text: replace_after(text, 'pin ("CI")', 'related_pin : "EN";',
                                                         'related_pin : "A1";'),
                              "CI has setup and hold against A1 and EN"),
    "CI_N against a data pin only": (lambda text: replace_after(replace_after(
        text, 'pin ("CI_N")', 'related_pin : "EN";', 'related_pin : "A1";'), 'pin ("CI_N")', 'related_pin : "EN";',
        'related_pin : "A1";'), "CI_N has setup and hold against A1, which is not in clocked_on"),
    "preset on EN": (lambda text: text.replace('preset : "!CLK";', 'preset : "!EN";'), "lacks its preset arc"),
}


@pytest.mark.parametrize("case", list(READER_REFUSALS))
def test_reader_refuses(case, enable_text, tmp_path):
    change, words = READER_REFUSALS[case]
    text = change(enable_text)
    assert text is not None and text != enable_text
    print(f"refusing a library with {case}")
    with pytest.raises(GiselError, match=words):
        load_text(text, tmp_path)


def test_carry_pair_against_clk_refused(enable_text, tmp_path):
    view = load_text(against_clk(enable_text), tmp_path)
    cell = view.cells[CELL]
    print(f"the reader takes CI against CLK ({[item.related for item in cell.constraints if item.pin == 'CI']}); "
          "the plan's check, the Verilog model and the datasheet refuse it")
    with pytest.raises(GiselError, match="setup_rising of CI is against CLK, not against EN"):
        liberty.check_plan(cell, PLAN, "changed")
    with pytest.raises(GiselError, match="of CI is against CLK, not against EN"):
        verilog.model(PLAN, view)
    with pytest.raises(GiselError, match="of CI is against CLK, not against EN"):
        datasheet.cell_view(CELL, view)


@pytest.mark.parametrize("clocked_on, accepted", [("CLK & EN", True), ("EN & CLK", True), ("CLK", False),
                                                  ("CLK | EN", False), ("CLK & EN & A1", False)])
def test_plan_check_of_clocked_on(clocked_on, accepted, enable_text, tmp_path):
    print(f"clocked_on \"{clocked_on}\": {'accepted' if accepted else 'refused'} against the plan")
    cell = load_text(enable_text, tmp_path).cells[CELL]
    flops = tuple(dict(flop, clocked_on=clocked_on) for flop in cell.flip_flops)
    changed = replace(cell, flip_flops=flops)
    if accepted:
        liberty.check_plan(changed, PLAN, "changed")
    else:
        with pytest.raises(GiselError, match="not on CLK & EN"):
            liberty.check_plan(changed, PLAN, "changed")


# Verilog model in Icarus

SEQUENCE = [
    # (label, changes, expected CO and CO_N or None for the function of the state)
    ("start", {"CLK": 0, "EN": 0}, (1, 1)),
    ("CLK rises with EN low", {"CLK": 1}, (1, 1)),
    ("data changes while CLK is high and EN low", "flip", (1, 1)),
    ("EN rises with CLK high", {"EN": 1}, None),
    ("data changes after the decision", "flip", "kept"),
    ("EN falls with CLK high", {"EN": 0}, "kept"),
    ("CLK falls", {"CLK": 0}, (1, 1)),
    ("EN rises with CLK low", {"EN": 1}, (1, 1)),
    ("CLK rises with EN high", {"CLK": 1}, None),
    ("data changes while CLK and EN are high", "flip", "kept"),
    ("CLK falls with EN high", {"CLK": 0}, (1, 1)),
]


def test_verilog_samples_at_the_later_clock_pin(enable_text, tmp_path):
    model = verilog.model(PLAN, load_text(enable_text, tmp_path))
    inputs = [port.name for port in PLAN.inputs]
    data = [pin for pin in inputs if pin not in ("CLK", "EN")]
    first = next(state for state in clocked.one_lsb_states(PLAN) if carry(state))
    second = {pin: 1 - value for pin, value in first.items()}
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg {', '.join(inputs)};", "    wire CO, CO_N;",
             f"    {CELL} dut ({', '.join(f'.{name}({name})' for name in inputs + ['CO', 'CO_N'])});",
             "    initial begin"]
    state, flips, expected = dict(first), 0, []
    levels = {}
    for label, change, outputs in SEQUENCE:
        if change == "flip":
            state = second if state == first else first
            lines += [f"        {pin} = 1'b{state[pin]};" for pin in data]
        else:
            if not levels:
                lines += [f"        {pin} = 1'b{state[pin]};" for pin in data]
            levels.update(change)
            lines += [f"        {pin} = 1'b{value};" for pin, value in change.items()]
        if outputs is None:
            outputs = (carry(state), 1 - carry(state))
            decided = outputs
        elif outputs == "kept":
            outputs = decided
        expected.append((label, outputs))
        lines.append(f"        #5 $display(\"step %b %b\", CO, CO_N);")
    lines += ["        $finish;", "    end", "endmodule"]
    output = simulate(model, lines, tmp_path)
    found = [(int(co), int(co_n)) for co, co_n in re.findall(r"^step ([01]) ([01])$", output, re.M)]
    assert len(found) == len(expected), output
    for (label, outputs), seen in zip(expected, found):
        print(f"  {label}: CO, CO_N = {seen}, expected {outputs}")
        assert seen == outputs, label
    assert carry(first) != carry(second)
