"""Characteriser parts without ngspice"""

import tomllib
from pathlib import Path

import pytest

from gisel import corners, grid, logic
from gisel.cells.plan import VGND, VNB, VPB, VPWR, CellPlan, Port
from gisel.characterise import deck, flow, parse
from gisel.figures import Table
from gisel.tech import GiselError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = corners.SPEC_CORNERS[corners.TYPICAL]
MODELS = Path("sky130A_tt.spice")
FIGURES = deck.static_names() + [name for edge in range(2) for name in deck.transient_names(edge)]


# results of ngspice

def good_results() -> str:
    return (CASES / "characterise_results.txt").read_text()


def expected_runs() -> dict[str, list[str]]:
    return {"0_0_0": FIGURES, "0_1_0": FIGURES}


def test_results_parse():
    print("reading a results file of two runs")
    runs = parse.results(good_results(), expected_runs(), "characterise_results.txt")
    assert set(runs) == {"0_0_0", "0_1_0"}
    assert set(runs["0_0_0"]) == set(FIGURES)
    assert runs["0_0_0"]["delay0"] == pytest.approx(4.075962e-11)
    assert runs["0_1_0"]["qvpwr1"] == pytest.approx(-2.35571e-14)


def drop_line(text: str, start: str) -> str:
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line starts with {start!r}"
    return "\n".join(kept) + "\n"


def drop_run(text: str, key: str) -> str:
    head, tail = text.split(f"run {key}\n")
    rest = tail.split("run ", 1)
    return head + ("run " + rest[1] if len(rest) > 1 else "")


def bad_results() -> dict[str, tuple[str, str]]:
    """Broken results texts, each with the words the refusal must contain."""
    text = good_results()
    return {
        "missing measurement": (text.replace("slew1 = 4.638358e-11\n", ""), "lacks slew1"),
        "three-dot number": (text.replace("delay0 = 4.075962e-11", "delay0 = 1.2.3e-9"), "not a number"),
        "nan": (text.replace("delay0 = 4.075962e-11", "delay0 = nan"), "not a number"),
        "overflow": (text.replace("delay0 = 4.075962e-11", "delay0 = 1e999"), "not finite"),
        "unparsed line": (text.replace("run 0_1_0\n", "run 0_1_0\nError: no such vector delay0\n"),
                          "cannot read"),
        "missing run": (drop_run(text, "0_1_0"), "run 0_1_0 is missing"),
        "missing deck line": (drop_line(text, "deck "), "no deck line"),
        "run twice": (text.replace("run 0_1_0", "run 0_0_0"), "appears twice"),
        "figure before any run": (text.replace("run 0_0_0\n", ""), "cannot read"),
        "unexpected run": (text + "run 9_9_9\ndelay0 = 1e-11\n", "unexpected runs 9_9_9"),
        "figure twice": (text.replace("run 0_1_0\n", "run 0_1_0\ndelay0 = 1e-11\ndelay0 = 2e-11\n"),
                         "delay0 appears twice"),
    }


@pytest.mark.parametrize("case", list(bad_results()))
def test_results_refused(case):
    text, words = bad_results()[case]
    print(f"refusing results with this fault: {case}")
    assert text != good_results()
    with pytest.raises(GiselError, match=words):
        parse.results(text, expected_runs(), "broken.txt")


def test_cut_results_file_refused():
    print("refusing a results file that ngspice left half written")
    with pytest.raises(GiselError, match="cannot read 'delay0 ='"):
        parse.results((CASES / "characterise_results_cut.txt").read_text(), expected_runs(),
                      "characterise_results_cut.txt")


def test_empty_results_refused():
    print("refusing an empty results file")
    with pytest.raises(GiselError, match="no deck line"):
        parse.results("", expected_runs(), "empty.txt")


# slowest side state

@pytest.mark.parametrize("delays, slowest", [
    ({0: 1.0, 1: 2.0}, 1),
    ({0: 2.0, 1: 1.0}, 0),
    ({0: 1.5, 1: 1.5}, 0),
    ({1: 1.5, 0: 1.5}, 0),
    ({2: 0.7, 0: 0.3, 1: 0.7}, 1),
])
def test_slowest(delays, slowest):
    print(f"picking the slowest of {delays}")
    assert flow.slowest(delays) == slowest


def test_slowest_of_nothing_refused():
    print("refusing to pick from no side state")
    with pytest.raises(GiselError, match="no side state"):
        flow.slowest({})


OAI21_STATES = ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))


def probe_run(rise_ns: float, fall_ns: float) -> dict[str, float]:
    """A settled run of a probe deck whose input rises (output falls) then falls (output rises).

    Slew, supply charge and input charge grow with the delays, so that a state slower on both edges is also the
    greatest in every other figure.
    """
    run = {name: 0.0 for name in FIGURES}
    run.update(delay0=fall_ns * 1e-9, delay1=rise_ns * 1e-9, vout0=0.0, vout1=TYPICAL.vdd, slew0=fall_ns * 1e-9,
               slew1=rise_ns * 1e-9, qvpwr0=-fall_ns * 1e-15, qvpwr1=-rise_ns * 1e-15,
               qin0=-(rise_ns + fall_ns) * 1e-15, qin1=(rise_ns + fall_ns) * 1e-15)
    return run


def probe(delays: dict[tuple[int, int, int], tuple[float, float]]) -> list[tuple[deck.Deck, dict]]:
    """One probe deck with a transient per (slew index, load index, state), and its runs.

    Each transient has its output rise and fall delays in ns.
    """
    transients, runs = [], {}
    for (i, j, state), (rise_ns, fall_ns) in delays.items():
        key = f"{i}_{j}_{state}"
        transients.append(deck.Transient(key, OAI21_STATES[state], 0.05, 1.0, 3.2))
        runs[key] = probe_run(rise_ns, fall_ns)
    item = deck.Deck("probe_oai21", TYPICAL, "A-Y probe", Path("probe_oai21.spice"), MODELS,
                     ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B", "C"), ("Y",), "A", "Y",
                     (("rise", "fall"), ("fall", "rise")), tuple(transients))
    return [(item, runs)]


def oai21_arc() -> logic.Arc:
    return logic.Arc("A", "Y", "negative_unate", OAI21_STATES)


def test_keep_states_keeps_each_state_slowest_somewhere():
    print("keeping both side states when state 1 is slower at (0, 0) and state 0 at (5, 5)")
    delays = {(0, 0, 0): (0.10, 0.10), (0, 0, 1): (0.20, 0.20), (5, 5, 0): (0.90, 0.90), (5, 5, 1): (0.80, 0.80)}
    assert flow.keep_states(oai21_arc(), probe(delays)) == [0, 1]


def test_keep_states_keeps_each_state_slowest_on_one_edge():
    print("keeping both side states when state 0 rises slower and state 1 falls slower")
    delays = {(0, 0, 0): (0.30, 0.10), (0, 0, 1): (0.20, 0.15)}
    assert flow.keep_states(oai21_arc(), probe(delays)) == [0, 1]


@pytest.mark.parametrize("slower", [0, 1])
def test_keep_states_drops_a_state_never_slowest(slower):
    print(f"keeping only state {slower} when it is the slower one at every probe point")
    delays = {}
    for i, j in ((0, 0), (5, 5)):
        for state in (0, 1):
            delay_ns = (0.5 if state == slower else 0.4) + 0.1 * i
            delays[(i, j, state)] = (delay_ns, delay_ns)
    assert flow.keep_states(oai21_arc(), probe(delays)) == [slower]


def test_keep_states_refuses_an_unsettled_output():
    print("refusing a probe run whose output never settled")
    items = probe({(0, 0, 0): (0.1, 0.1), (0, 0, 1): (0.2, 0.2)})
    items[0][1]["0_0_1"]["vout1"] = 0.5 * TYPICAL.vdd
    with pytest.raises(GiselError, match="not settled"):
        flow.keep_states(oai21_arc(), items)


# grid of the specification

def test_grid_of_the_specification():
    print("checking the grid: slews 0.05 to 2 ns, loads 1 to 80 fF per unit of drive")
    table = grid.grid(1)
    assert table.slews[0] == pytest.approx(0.05) and table.slews[-1] == pytest.approx(2.0)
    assert table.loads[0] == pytest.approx(1.0) and table.loads[-1] == pytest.approx(80.0)
    assert len(table.points()) == len(table.slews) * len(table.loads)


def test_grid_scales_loads_with_drive():
    print("checking that the drive-4 grid runs from 4 to 320 fF")
    table = grid.grid(4)
    assert table.loads[0] == pytest.approx(4.0)
    assert table.loads[-1] == pytest.approx(320.0)
    assert table.slews == grid.grid(1).slews


def test_grid_limits_accepted():
    print("accepting indices that end exactly on the limits")
    table = grid.grid(2, slews=(0.05, 0.5, 2.0), loads=(1.0, 10.0, 80.0))
    assert table.loads == pytest.approx((2.0, 20.0, 160.0))


@pytest.mark.parametrize("slews, loads, words", [
    ((0.049, 0.1, 2.0), grid.LOADS_FF, "input slew index"),
    ((0.05, 0.1, 2.001), grid.LOADS_FF, "input slew index"),
    (grid.SLEWS_NS, (0.99, 8.0, 80.0), "load index"),
    (grid.SLEWS_NS, (1.0, 8.0, 80.01), "load index"),
    ((0.05, 0.2, 0.1, 2.0), grid.LOADS_FF, "must rise"),
    (grid.SLEWS_NS, (1.0, 20.0, 8.0, 80.0), "must rise"),
    ((0.05,), grid.LOADS_FF, "at least two"),
])
def test_grid_outside_limits_refused(slews, loads, words):
    print(f"refusing slews {slews} and loads {loads}")
    with pytest.raises(GiselError, match=words):
        grid.grid(1, slews=slews, loads=loads)


@pytest.mark.parametrize("drive", [0, -1])
def test_grid_without_drive_refused(drive):
    print(f"refusing drive {drive}")
    with pytest.raises(GiselError, match=f"drive {drive}"):
        grid.grid(drive)


def test_probes_are_the_corners_and_the_centre():
    print("checking the probe points of a 6 x 6 grid")
    probes = grid.grid(1).probes()
    assert len(probes) == 5
    assert {(0, 0), (0, 5), (5, 0), (5, 5)} <= set(probes)
    centre = [point for point in probes if point not in {(0, 0), (0, 5), (5, 0), (5, 5)}]
    assert len(centre) == 1 and all(0 < index < 5 for index in centre[0])


# decks

def transients(count: int) -> tuple[deck.Transient, ...]:
    return tuple(deck.Transient(f"{k}_0_0", (), 0.05, 1.0, 3.2) for k in range(count))


def sweep_deck(count: int) -> deck.Deck:
    return deck.Deck("gisel_inv_1", TYPICAL, "A-Y sweep", Path("gisel_inv_1.spice"), MODELS,
                     ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), "A", "Y",
                     (("rise", "fall"), ("fall", "rise")), transients(count))


def test_deck_takes_the_most_transients():
    print(f"building a deck of {deck.MAX_TRANSIENTS} transients")
    assert deck.MAX_TRANSIENTS == 150
    assert len(sweep_deck(deck.MAX_TRANSIENTS).transients) == 150


def test_deck_refuses_one_transient_more():
    print(f"refusing a deck of {deck.MAX_TRANSIENTS + 1} transients")
    with pytest.raises(GiselError, match="151 transients"):
        sweep_deck(deck.MAX_TRANSIENTS + 1)


@pytest.mark.parametrize("count, sizes", [(151, [76, 75]), (150, [150]), (300, [150, 150]), (1, [1]), (0, [])])
def test_split(count, sizes):
    print(f"splitting {count} transients")
    parts = deck.split(list(transients(count)))
    assert [len(part) for part in parts] == sizes
    assert [item for part in parts for item in part] == list(transients(count))


def test_subckt_ports(tmp_path):
    print("reading the port order of a netlist with a continued subckt line")
    netlist = tmp_path / "gisel_inv_1.spice"
    netlist.write_text("* extracted\n.subckt gisel_inv_1 A VGND VNB\n+ VPB VPWR Y\n.ends gisel_inv_1\n")
    assert deck.subckt_ports(netlist, "gisel_inv_1") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_subckt_ports_of_a_missing_netlist_refused(tmp_path):
    print("refusing a netlist that does not exist")
    with pytest.raises(GiselError, match="no extracted netlist"):
        deck.subckt_ports(tmp_path / "absent.spice", "gisel_inv_1")


def test_subckt_ports_of_another_cell_refused(tmp_path):
    print("refusing a netlist that holds another cell")
    netlist = tmp_path / "gisel_inv_1.spice"
    netlist.write_text(".subckt gisel_inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(GiselError, match="holds no subckt gisel_inv_1"):
        deck.subckt_ports(netlist, "gisel_inv_1")


def xor_task() -> flow.Task:
    ports = (Port("A", "input", "signal", "li1"), Port("B", "input", "signal", "li1"), VGND, VNB, VPB, VPWR,
             Port("Y", "output", "signal", "li1"))
    plan = CellPlan("probe_xor2", "probe", "test cell with a non-unate arc", ports, (), 2, "CORE", {"Y": "A^B"}, None)
    return flow.Task(plan, TYPICAL, Path("probe_xor2.spice"), MODELS, tuple(port.name for port in ports),
                     grid.grid(1), logic.arcs(plan.functions, ["A", "B"]))


def test_decks_of_a_unate_arc_have_their_own_folders():
    print("building the sweep decks of Y = !A and checking their folders")
    ports = (Port("A", "input", "signal", "li1"), VGND, VNB, VPB, VPWR, Port("Y", "output", "signal", "li1"))
    plan = CellPlan("gisel_inv_1", "inv", "inverter", ports, (), 2, "CORE", {"Y": "!A"}, None)
    job = flow.Task(plan, TYPICAL, Path("gisel_inv_1.spice"), MODELS, tuple(port.name for port in ports),
                    grid.grid(1), logic.arcs(plan.functions, ["A"]))
    items = flow.arc_decks(job, job.arcs[0], [0], job.grid.points(), "sweep")
    assert len(items) == 1 and len(items[0][0].transients) == 36


def test_decks_of_a_non_unate_arc_have_their_own_folders():
    print("building the probe decks of Y = A^B and checking that no two share a folder")
    job = xor_task()
    items = flow.arc_decks(job, job.arcs[0], [0, 1], job.grid.probes(), "probe")
    assert len({deck_item.edges for deck_item, _ in items}) == 2
    folders = [deck_item.folder for deck_item, _ in items]
    print(f"  folders: {folders}")
    assert len(set(folders)) == len(folders)


# corners

def test_corners_of_the_specification_by_name():
    for name in ("ff_000C_3v30", "tt_027C_3v00", "ss_085C_2v70"):
        corner = corners.parse(name)
        print(f"{name}: {corner}")
        assert corner.name == name
        assert corner.process == name[:2]
        assert corners.corner_name(corner.process, corner.vdd, corner.temp) == name


def test_spec_corners_match_the_specification():
    print("comparing SPEC_CORNERS with the corners of the locked specification")
    spec = tomllib.loads((ROOT / "signoff" / "gisel.limits.toml").read_text())
    written = {(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in spec["corner"]}
    ours = {(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners.SPEC_CORNERS.values()}
    assert ours == written
    assert corners.TYPICAL in corners.SPEC_CORNERS


def test_corner_of_the_user():
    corner = corners.parse("tt,3.3,25")
    print(f"tt,3.3,25 gives {corner}")
    assert corner == corners.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
    assert corners.parse(" ss , 2.7 , 85 ") == corners.Corner("ss_085C_2v70", "ss", 2.7, 85.0)


def test_corner_limits_accepted():
    print("accepting a corner on each supply and temperature limit")
    low, high = corners.VDD_RANGE
    cold, hot = corners.TEMP_RANGE
    assert corners.parse(f"ff,{low},{cold:g}").vdd == low
    assert corners.parse(f"ss,{high},{hot:g}").temp == hot


def test_negative_temperature_is_named_with_n():
    corner = corners.parse("ff,3.3,-40")
    print(f"ff,3.3,-40 gives {corner.name}")
    assert corner.temp == -40.0
    assert corner.name.startswith("ff_n") and corner.name.endswith("C_3v30")
    assert "-" not in corner.name


def test_negative_temperature_named_as_the_kit_does():
    print("naming ff,3.3,-40 the way the kit names its -40 C Liberty files")
    assert corners.parse("ff,3.3,-40").name == "ff_n40C_3v30"


def test_corners_that_one_name_cannot_tell_apart_are_refused():
    print("refusing tt,3.3,25.4 and tt,3.305,25, which would share names with tt,3.3,25")
    assert corners.parse("tt,3.3,25").name == "tt_025C_3v30"
    for text in ("tt,3.3,25.4", "tt,3.305,25"):
        with pytest.raises(GiselError, match="whole degrees"):
            corners.parse(text)


def bad_corners() -> dict[str, str]:
    low, high = corners.VDD_RANGE
    cold, hot = corners.TEMP_RANGE
    return {
        "nokit": "unknown corner 'nokit'",
        "tt,3.3": "three fields",
        "tt,3.3,25,1": "three fields",
        "tt,3.3V,25": "plain numbers",
        "tt,3.3,25C": "plain numbers",
        "xx,3.3,25": "process 'xx'",
        f"tt,{low - 0.01:.2f},25": "supply",
        f"tt,{high + 0.01:.2f},25": "supply",
        f"tt,3.3,{cold - 0.1:.1f}": "temperature",
        f"tt,3.3,{hot + 0.1:.1f}": "temperature",
    }


@pytest.mark.parametrize("text", list(bad_corners()))
def test_bad_corner_refused(text):
    print(f"refusing corner '{text}'")
    with pytest.raises(GiselError, match=bad_corners()[text]):
        corners.parse(text)


# cell functions and arcs

@pytest.mark.parametrize("function, truth", [
    ("!A", lambda a, b, c: 1 - a),
    ("!(A&B)", lambda a, b, c: 1 - (a & b)),
    ("A&B|C", lambda a, b, c: (a & b) | c),
    ("A^B", lambda a, b, c: a ^ b),
    ("!A&!B", lambda a, b, c: (1 - a) & (1 - b)),
])
def test_expression_truth_table(function, truth):
    print(f"evaluating {function} on every state")
    expression = logic.Expression(function)
    for state in logic.states(["A", "B", "C"]):
        used = {name: value for name, value in state.items() if name in expression.pins()}
        assert expression(used) == truth(state["A"], state["B"], state["C"]), state


def test_expression_follows_liberty_precedence():
    print("evaluating A&B^C with Liberty precedence at A=0, B=0, C=1")
    assert logic.Expression("A&B^C")({"A": 0, "B": 0, "C": 1}) == 0


def test_constant_functions():
    print("evaluating the constants of tie cells")
    assert logic.Expression("1")({}) == 1 and logic.Expression("0")({}) == 0
    assert logic.Expression("1").pins() == [] and logic.arcs({"HI": "1"}, []) == []
    with pytest.raises(GiselError):
        logic.Expression("10")


@pytest.mark.parametrize("function, words", [
    ("A+B", "unexpected '\\+'"),
    ("(A", "ends early"),
    ("A&", "ends early"),
    ("A)", "unexpected '\\)'"),
    ("A B", "unexpected 'B'"),
    ("", "ends early"),
])
def test_bad_function_refused(function, words):
    print(f"refusing function '{function}'")
    with pytest.raises(GiselError, match=words):
        logic.Expression(function)


def test_arcs_of_an_inverter():
    print("finding the arcs of Y = !A")
    arcs = logic.arcs({"Y": "!A"}, ["A"])
    assert arcs == [logic.Arc("A", "Y", "negative_unate", ((),))]
    assert logic.when(arcs[0].states[0]) == ""


def test_arcs_of_a_nand():
    print("finding the arcs of Y = !(A&B)")
    arcs = logic.arcs({"Y": "!(A&B)"}, ["A", "B"])
    assert arcs == [logic.Arc("A", "Y", "negative_unate", ((("B", 1),),)),
                    logic.Arc("B", "Y", "negative_unate", ((("A", 1),),))]
    function = logic.Expression("!(A&B)")
    assert arcs[0].output_edge(arcs[0].states[0], "rise", function) == "fall"
    assert arcs[0].output_edge(arcs[0].states[0], "fall", function) == "rise"


def test_arcs_of_an_xor():
    print("finding the arcs of Y = A^B")
    arcs = logic.arcs({"Y": "A^B"}, ["A", "B"])
    assert [(arc.related, arc.sense) for arc in arcs] == [("A", "non_unate"), ("B", "non_unate")]
    assert arcs[0].states == ((("B", 0),), (("B", 1),))
    assert [logic.when(state) for state in arcs[0].states] == ["!B", "B"]
    function = logic.Expression("A^B")
    assert [arcs[0].output_edge(state, "rise", function) for state in arcs[0].states] == ["rise", "fall"]


def test_positive_unate_arc():
    print("finding the arcs of Y = A&B")
    arcs = logic.arcs({"Y": "A&B"}, ["A", "B"])
    assert {arc.sense for arc in arcs} == {"positive_unate"}


def test_function_of_no_input_refused():
    print("refusing Y = !(A&C) on a cell whose inputs are A and B")
    with pytest.raises(GiselError, match="names C, which are no inputs"):
        logic.arcs({"Y": "!(A&C)"}, ["A", "B"])


# tables

def test_table_at_grid_points():
    print("reading a 2 x 2 table at its grid points")
    table = Table((0.05, 2.0), (1.0, 80.0), ((0.1, 0.2), (0.3, 0.4)))
    assert table.at(0.05, 1.0) == 0.1
    assert table.at(0.05, 80.0) == 0.2
    assert table.at(2.0, 1.0) == 0.3
    assert table.at(2.0, 80.0) == 0.4


@pytest.mark.parametrize("slew, load", [(0.1, 1.0), (0.05, 40.0), (1.0, 40.0)])
def test_table_off_the_grid_refused(slew, load):
    print(f"refusing ({slew} ns, {load} fF), which lies off the grid")
    table = Table((0.05, 2.0), (1.0, 80.0), ((0.1, 0.2), (0.3, 0.4)))
    with pytest.raises(GiselError, match="not a point of the table"):
        table.at(slew, load)


def test_table_of_the_wrong_shape_refused():
    print("refusing a table whose values do not fit its indices")
    with pytest.raises(GiselError, match="do not fit"):
        Table((0.05, 2.0), (1.0, 80.0), ((0.1, 0.2),))


# tables of the swept states

def oai21_task() -> flow.Task:
    ports = (Port("A", "input", "signal", "li1"), Port("B", "input", "signal", "li1"),
             Port("C", "input", "signal", "li1"), VGND, VNB, VPB, VPWR, Port("Y", "output", "signal", "li1"))
    plan = CellPlan("probe_oai21", "probe", "test cell", ports, (), 4, "CORE", {"Y": "!(A&(B|C))"}, None)
    return flow.Task(plan, TYPICAL, Path("probe_oai21.spice"), MODELS, tuple(port.name for port in ports),
                     grid.grid(1, slews=(0.05, 2.0), loads=(1.0, 80.0)), [oai21_arc()])


@pytest.mark.parametrize("first", [0, 1])
def test_tables_take_the_slowest_state_at_each_point(first):
    print(f"sweeping two states over a 2 x 2 grid, state {first} slower at (0, 0) and the other at (1, 1)")
    other = 1 - first
    delays = {}
    for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)):
        slow = first if (i, j) == (0, 0) else other
        for state in (0, 1):
            delay_ns = 0.1 * (1 + i + j) + (0.05 if state == slow else 0.0)
            delays[(i, j, state)] = (delay_ns, delay_ns + 0.01)
    items = probe(delays)
    for (i, j, state), _ in delays.items():
        items[0][1][f"{i}_{j}_{state}"]["qin0"] = -(4.0 + state) * 1e-15 * TYPICAL.vdd
        items[0][1][f"{i}_{j}_{state}"]["qin1"] = (3.0 + 2 * state) * 1e-15 * TYPICAL.vdd
    figures, charges = flow.tables(oai21_task(), oai21_arc(), items)
    for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)):
        expected = max(delays[(i, j, state)][0] for state in (0, 1))
        assert figures.cell_rise.values[i][j] == pytest.approx(expected)
        assert figures.cell_fall.values[i][j] == pytest.approx(expected + 0.01)
    assert figures.states == ("!B&C", "B&!C")
    print(f"  input charges at (0, 0): {charges}")
    assert charges["rise"] == pytest.approx(5.0 * TYPICAL.vdd) and charges["fall"] == pytest.approx(5.0 * TYPICAL.vdd)


def test_tables_refuse_a_missing_point():
    print("refusing a sweep that lacks grid point (1, 1)")
    delays = {(i, j, 0): (0.1, 0.1) for i, j in ((0, 0), (0, 1), (1, 0))}
    with pytest.raises(GiselError, match="lacks grid points"):
        flow.tables(oai21_task(), oai21_arc(), probe(delays))


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_settling_limit(share, settled):
    print(f"an output {share * 100:.2f} % of the supply short of its rail is {'taken' if settled else 'refused'}")
    items = probe({(0, 0, 0): (0.1, 0.1), (0, 0, 1): (0.2, 0.2)})
    items[0][1]["0_0_1"]["vout1"] = (1 - share) * TYPICAL.vdd
    if settled:
        assert flow.keep_states(oai21_arc(), items) == [1]
    else:
        with pytest.raises(GiselError, match="not settled"):
            flow.keep_states(oai21_arc(), items)
