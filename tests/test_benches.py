"""Carry-stage benches on stand-in cells"""

import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gisel import benches
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import GiselError

CASES = Path(__file__).resolve().parent / "cases"
FAKES = CASES / "carry2_fakes.spice"
CORNER = SPEC_CORNERS[TYPICAL]
VDD = CORNER.vdd

# The stand-in chain's shortest low time: its stages' outputs rise 1 ns after CLK falls, and DONE then falls
# to 10 % of the supply in ln(10) times the NAND's time constant of 144 ps.
PRECHARGE_NS = 1.0
NAND_TAU_NS = 0.144
CHAIN_LIMIT_NS = PRECHARGE_NS + NAND_TAU_NS * math.log(10)

# every run of the tests below, by key: the bench, the stand-ins' parameters and a patch to the deck; all
# but one run of carry2_setup search one pattern of bits 1 and 0 instead of four, and the runs of carry2_lsb
# that count no errors take vectors 0 (carry 0) and 31 (carry 1) alone
RUNS = {
    "lsb": ("carry2_lsb", {"fake_delay": 0.3, "fake_delay_n": 0.3}, None),
    "lsb_co_slower": ("carry2_lsb", {"fake_delay": 0.45, "fake_delay_n": 0.3, "vector_step": 31}, None),
    "lsb_co_n_slower": ("carry2_lsb", {"fake_delay": 0.3, "fake_delay_n": 0.45, "vector_step": 31}, None),
    "lsb_en_slower": ("carry2_lsb", {"fake_en_lag": 0.15, "vector_step": 31}, None),
    "lsb_clk_slower": ("carry2_lsb", {"fake_en_lag": -0.15, "vector_step": 31}, None),
    "lsb_under_limit": ("carry2_lsb", {"fake_delay": 0.595, "fake_delay_n": 0.595, "vector_step": 31}, None),
    "lsb_over_limit": ("carry2_lsb", {"fake_delay": 0.605, "fake_delay_n": 0.605, "vector_step": 31}, None),
    "lsb_en_over_limit": ("carry2_lsb", {"fake_delay": 0.5, "fake_delay_n": 0.5, "fake_en_lag": 0.105,
                                         "vector_step": 31}, None),
    "lsb_carries_on_3": ("carry2_lsb", {"fake_bias": 1.5}, None),
    "lsb_drops_4": ("carry2_lsb", {"fake_bias": -1.5}, None),
    "lsb_stuck": ("carry2_lsb", {"fake_stuck": 1, "vector_step": 31}, None),
    "lsb_feels_the_wire": ("carry2_lsb", {"fake_kick": 10, "fake_latch_r": 1e12}, None),
    "setup": ("carry2_setup", {"fake_late": 0.2}, None),
    "setup_later_with_a1": ("carry2_setup", {"fake_late": 0.2, "fake_late_a1": 0.05}, None),
    "setup_earlier_with_a1": ("carry2_setup", {"fake_late": 0.2, "fake_late_a1": -0.05}, None),
    "setup_ties_high": ("carry2_setup", {"fake_late": 0.2, "fake_tie": 1, "patterns": 1}, None),
    "setup_ties_low": ("carry2_setup", {"fake_late": 0.2, "fake_tie": 0, "patterns": 1}, None),
    "setup_under_limit": ("carry2_setup", {"fake_late": 0.01, "fake_nand_tau": 118e-12, "patterns": 1}, None),
    "setup_over_limit": ("carry2_setup", {"fake_late": 0.01, "fake_nand_tau": 141e-12, "patterns": 1}, None),
    "setup_needs_early_split": ("carry2_setup", {"fake_setup": 0.15, "patterns": 1}, None),
    "setup_first_stage_wrong": ("carry2_setup", {"fake_bias": 1.5, "patterns": 1}, None),
    "setup_never_late": ("carry2_setup", {"fake_late": 5, "patterns": 1}, None),
    "offset": ("carry2_offset", {"fake_offset": 0.8}, None),
    "offset_ties_high": ("carry2_offset", {"fake_offset": 0.8, "fake_tie": 1}, None),
    "offset_ties_low": ("carry2_offset", {"fake_offset": 0.8, "fake_tie": 0}, None),
    "offset_tie_smaller": ("carry2_offset", {"fake_offset": 0.8, "fake_pin_r": 20e3}, None),
    "offset_ideal_smaller": ("carry2_offset", {"fake_offset": 0.8, "fake_ci_shift": 0.2}, None),
    "offset_under_limit": ("carry2_offset", {"fake_offset": 0.49}, None),
    "offset_over_limit": ("carry2_offset", {"fake_offset": 0.51}, None),
    "offset_tie_under_limit": ("carry2_offset", {"fake_offset": 0.8, "fake_pin_r": 14.2e3}, None),
    "offset_tie_over_limit": ("carry2_offset", {"fake_offset": 0.8, "fake_pin_r": 15.4e3}, None),
    "offset_carries_on_3": ("carry2_offset", {"fake_bias": 1.5}, None),
    "offset_drops_4": ("carry2_offset", {"fake_bias": -1.5}, None),
    "offset_not_applied": ("carry2_offset", {"fake_offset": 0.8}, CASES / "offset_not_applied.patch"),
    "chain": ("carry2_chain", {}, None),
    "chain_just_long_enough": ("carry2_chain", {"last_ns": CHAIN_LIMIT_NS + 0.02}, None),
    "chain_just_too_short": ("carry2_chain", {"last_ns": CHAIN_LIMIT_NS - 0.02}, None),
    "chain_done_settles_under": ("carry2_chain", {"fake_nand_floor": 0.09}, None),
    "chain_done_settles_over": ("carry2_chain", {"fake_nand_floor": 0.11}, None),
    "chain_short_end_passes": ("carry2_chain", {"fake_precharge": 0.05, "fake_nand_tau": 50e-12}, None),
    "chain_wrong": ("carry2_chain", {"fake_bias": 1.5}, None),
    "chain_dips_under": ("carry2_chain", {"fake_dip": 0.09}, None),
    "chain_dips_over": ("carry2_chain", {"fake_dip": 0.11}, None),
    "chain_driven": ("carry2_chain_driven", {}, None),
    "chain_driven_wrong": ("carry2_chain_driven", {"fake_bias": 1.5}, None),
    "chain_stuck": ("carry2_chain", {"fake_stuck": 1}, None),
    "chain_fires_early": ("carry2_chain", {"fake_ignore_en": 1, "fake_late": 5}, None),
    "chain_lost_measure": ("carry2_chain", {}, CASES / "chain_done_misread.patch"),
    "chain_driven_lost_measure": ("carry2_chain_driven", {}, CASES / "chain_done_misread.patch"),
}


def run_one(key: str, root: Path) -> str | GiselError:
    name, parameters, patch = RUNS[key]
    deck = benches.BENCHES / f"{name}.sp"
    if patch is not None:
        shutil.copytree(benches.BENCHES, root / key / "deck")
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root / key / "deck", capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        deck = root / key / "deck" / deck.name
    try:
        return benches.run(deck, [FAKES], CORNER, None, root / key, parameters)
    except GiselError as error:
        return error


@pytest.fixture(scope="module")
def outputs(tmp_path_factory) -> dict[str, str | GiselError]:
    """Every run at once, one ngspice process per core."""
    root = tmp_path_factory.mktemp("benches")
    print(f"running {len(RUNS)} benches on the stand-in cells")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        found = dict(zip(RUNS, pool.map(lambda key: run_one(key, root), RUNS)))
    return found


def output(outputs: dict, key: str) -> str:
    print(f"{key}: {RUNS[key][0]} with {RUNS[key][1]}")
    found = outputs[key]
    if isinstance(found, GiselError):
        raise found
    return found


def figures(outputs: dict, key: str, names: tuple[str, ...] | None = None) -> dict[str, float]:
    found = benches.figures(output(outputs, key), names or benches.FIGURES[RUNS[key][0]], key)
    print(f"  {found}")
    return found


def echoed(text: str, first: str) -> list[dict[str, float]]:
    """The lines that a bench echoes beginning with a word, as numbers by word."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [first]:
            found.append({words[i]: float(words[i + 1]) for i in range(1, len(words) - 1, 2)})
    return found


def searches(text: str) -> list[dict[str, float]]:
    return echoed(text, "search")


# carry2_lsb

def test_lsb_finds_no_error_and_the_stage_delay(outputs):
    found = figures(outputs, "lsb")
    assert found["errors"] == 0
    for name in ("delay_ns", "delay_clk_ns", "delay_en_ns"):
        assert found[name] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("key", ["lsb_co_slower", "lsb_co_n_slower"])
def test_lsb_takes_the_slower_output(outputs, key):
    assert figures(outputs, key)["delay_ns"] == pytest.approx(0.45, abs=0.002)


@pytest.mark.parametrize("key, clk, en", [("lsb_en_slower", 0.3, 0.45), ("lsb_clk_slower", 0.3, 0.15)])
def test_lsb_delay_is_the_slower_arc(outputs, key, clk, en):
    # the stand-in takes fake_en_lag more from EN than from CLK, so each arc is the slower one in one run
    found = figures(outputs, key)
    assert found["delay_clk_ns"] == pytest.approx(clk, abs=0.002)
    assert found["delay_en_ns"] == pytest.approx(en, abs=0.002)
    assert found["delay_ns"] == max(found["delay_clk_ns"], found["delay_en_ns"])


@pytest.mark.parametrize("key, passes", [("lsb_under_limit", True), ("lsb_over_limit", False),
                                         ("lsb_en_over_limit", False)])
def test_lsb_delay_just_either_side_of_the_limit(outputs, key, passes):
    # the last run is under the limit from CLK (0.5 ns) and 5 ps over it from EN
    assert (figures(outputs, key)["delay_ns"] <= 0.6) == passes


@pytest.mark.parametrize("key", ["lsb_carries_on_3", "lsb_drops_4"])
def test_lsb_counts_every_wrong_decision(outputs, key):
    # a bias of 1.5 units decides the 7 legal states of weighted sum 3 as carries, and -1.5 the 7 of sum 4 as
    # none, in each of the five load sets; the arc from EN runs all 7, and the arc from CLK only those with CI
    # low, 4 of sum 3 and 3 of sum 4
    expected = {"lsb_carries_on_3": 5 * (7 + 4), "lsb_drops_4": 5 * (7 + 3)}
    assert figures(outputs, key)["errors"] == expected[key]


def test_lsb_switching_wire_reaches_the_latch(outputs):
    # The stand-in's latch nodes float, so the wire's edge leaves qn 0.145 V from q, which a kick of 10 units
    # per volt turns into 1.45 units: the rising wire carries the states of weighted sum 3, and the falling
    # one drops those of sum 4, on the arc from CLK where CI is low and on the arc from EN in every state. The
    # runs without the wire stay right.
    assert figures(outputs, "lsb_feels_the_wire", ("errors",))["errors"] == 21
    wrong = [(line.split()[5], line.split()[7]) for line in output(outputs, "lsb_feels_the_wire").splitlines()
             if line.startswith("wrong decision")]
    assert wrong == [("3", "0")] * 4 + [("3", "1")] * 7 + [("4", "0")] * 3 + [("4", "1")] * 7


def test_lsb_gives_no_delay_when_nothing_falls(outputs):
    # two vectors on the arc from EN and the one with CI low on the arc from CLK, in five load sets
    assert figures(outputs, "lsb_stuck", ("errors",))["errors"] == 15
    for name in ("delay_ns", "delay_clk_ns", "delay_en_ns"):
        with pytest.raises(GiselError, match=f"{name} is printed 0 times"):
            figures(outputs, "lsb_stuck", (name,))


# carry2_setup

@pytest.mark.parametrize("key, open_sense", [("setup", None), ("setup_ties_high", 1), ("setup_ties_low", 0)])
def test_setup_margin_is_the_late_split_plus_the_forwarding(outputs, key, open_sense):
    found = figures(outputs, key, ("margin_ps", "forward_ps", "latest_ps"))
    assert found["forward_ps"] == pytest.approx(100, abs=2)
    assert found["margin_ps"] - found["forward_ps"] == pytest.approx(200, abs=6)
    assert found["latest_ps"] == pytest.approx(found["margin_ps"] - found["forward_ps"])

    # a stage that takes one side on a late split leaves that sense's search open at the far end
    found = searches(output(outputs, key))
    print(f"  statuses {[search['status'] for search in found]}")
    assert len(found) == 2 * RUNS[key][1].get("patterns", 4)
    assert {search["sense"] for search in found if search["status"] == 4} == ({open_sense} - {None})
    assert {search["status"] for search in found} <= {1, 4}


def test_setup_later_patterns_start_from_the_last_bracket(outputs):
    # the stand-in's four patterns give one margin, so each later search of a sense tries the bracket that the
    # first one closed on, and closes in two trials
    found = searches(output(outputs, "setup"))
    assert [search["trials"] for search in found[:2]] == [10, 10]
    assert [search["trials"] for search in found[2:]] == [2] * 6
    assert {(search["passing"], search["failing"]) for search in found if search["sense"] == 0} == {
        (found[0]["passing"], found[0]["failing"])}


@pytest.mark.parametrize("key, shift", [("setup_later_with_a1", 50), ("setup_earlier_with_a1", -50)])
def test_setup_search_leaves_a_bracket_that_does_not_hold(outputs, key, shift):
    # Patterns 2 and 3 have A1 high, on which the stand-in waits 50 ps more or less, so the bracket of pattern 1
    # fails at its far or its near end in pattern 2; that search falls back to the bracket's own ends and still
    # finds the split 50 ps later or earlier, and pattern 3 starts from its bracket.
    found = searches(output(outputs, key))
    print(f"  searches {[(search['passing'], search['trials']) for search in found]}")
    assert {search["status"] for search in found} == {1}
    for search in found[4:]:
        assert search["passing"] == pytest.approx(found[search_index(found, search)]["passing"] + shift, abs=6)
    assert [search["trials"] > 2 for search in found[2:]] == [False, False, True, True, False, False]
    assert figures(outputs, key)["margin_ps"] == min(search["passing"] for search in found)


def search_index(found: list[dict[str, float]], search: dict[str, float]) -> int:
    """The search of pattern 0 in the sense of `search`."""
    return next(index for index, other in enumerate(found) if other["pattern"] == 0 and
                other["sense"] == search["sense"])


@pytest.mark.parametrize("key, passes", [("setup_under_limit", False), ("setup_over_limit", True)])
def test_setup_margin_just_either_side_of_the_limit(outputs, key, passes):
    # a NAND lag of 118 or 141 ps forwards the split 82 or 98 ps before EN, so a stage that still decides on
    # a split 10 ps after its EN has a margin of 92 or 108 ps against the limit of 100 ps
    assert (figures(outputs, key)["margin_ps"] >= 100) == passes


def test_setup_fails_when_the_forwarded_split_is_too_late(outputs):
    # a stage that needs its pair split 150 ps before EN fails on the 100 ps that the NAND gives
    assert {search["status"] for search in searches(output(outputs, "setup_needs_early_split"))} == {2}
    with pytest.raises(GiselError, match="margin_ps is printed 0 times"):
        figures(outputs, "setup_needs_early_split")


def test_setup_fails_when_the_first_stage_fails(outputs):
    # a bias of 1.5 units makes the first stage carry on a weighted sum of 3, so its CO never falls and the
    # measure of its split finds nothing, which voids the run
    with pytest.raises(GiselError, match="t_co .* failed"):
        output(outputs, "setup_first_stage_wrong")


def test_setup_fails_when_no_search_closes(outputs):
    # a split that never comes too late gives no failing end in either sense
    assert {search["status"] for search in searches(output(outputs, "setup_never_late"))} == {4}
    with pytest.raises(GiselError, match="margin_ps is printed 0 times"):
        figures(outputs, "setup_never_late")


# carry2_offset

OFFSET_FIGURES = ("margin_mv", "correct", "margin_ideal_mv", "margin_tie_mv", "margin_carry0_mv", "margin_carry1_mv")


@pytest.mark.parametrize("key, open_sense", [("offset", None), ("offset_ties_high", 1), ("offset_ties_low", 0)])
def test_offset_margin_is_the_gate_shift_that_the_stage_bears(outputs, key, open_sense):
    found = figures(outputs, key, OFFSET_FIGURES)
    assert found["correct"] == 1
    assert found["margin_mv"] == pytest.approx(800, abs=12)
    assert found["margin_ideal_mv"] == pytest.approx(800, abs=12)
    for sense in (0, 1):
        expected = 3000 if sense == open_sense else pytest.approx(800, abs=12)
        assert found[f"margin_carry{sense}_mv"] == expected
    assert found["margin_tie_mv"] == (3000 if open_sense == 0 else pytest.approx(800, abs=12))


def tie_margin_mv(load_ohm: float) -> float:
    """The stand-in's margin from the tiehi's 2 kohm into a load on CI_N: the pin stands at (vdd - shift) / k with
    k = (2 kohm + load) / load, and counts as high above vdd - 0.8 V."""
    k = (2e3 + load_ohm) / load_ohm
    return 1000 * (VDD - k * (VDD - 0.8))


@pytest.mark.parametrize("key, ideal, tie", [("offset_tie_smaller", 800, tie_margin_mv(20e3)),
                                             ("offset_ideal_smaller", 600, 800)])
def test_offset_margin_is_the_smaller_of_ideal_levels_and_tie_cells(outputs, key, ideal, tie):
    # A 20 kohm load on the carry pins pulls the tiehi's output down, which the tie search loses and the ideal
    # one does not; a CI unit that switches 0.2 V early loses that much of the margin with CI deciding, which
    # only the ideal levels search.
    found = figures(outputs, key, OFFSET_FIGURES)
    assert found["margin_ideal_mv"] == pytest.approx(ideal, abs=12)
    assert found["margin_tie_mv"] == pytest.approx(tie, abs=12)
    assert found["margin_mv"] == min(found["margin_ideal_mv"], found["margin_tie_mv"])


@pytest.mark.parametrize("key, passes", [("offset_under_limit", False), ("offset_over_limit", True),
                                         ("offset_tie_under_limit", False), ("offset_tie_over_limit", True)])
def test_offset_margin_just_either_side_of_the_limit(outputs, key, passes):
    # the last two keep 800 mV from ideal levels, and a load of 14.2 or 15.4 kohm on CI_N leaves 490 or 514 mV
    # from the tie cells
    assert (figures(outputs, key)["margin_mv"] >= 500) == passes


@pytest.mark.parametrize("key", ["offset_carries_on_3", "offset_drops_4"])
def test_offset_wrong_without_offset_is_not_correct(outputs, key):
    assert figures(outputs, key, ("correct",))["correct"] == 0
    for name in ("margin_mv", "margin_ideal_mv"):
        with pytest.raises(GiselError, match=f"{name} is printed 0 times"):
            figures(outputs, key, (name,))


def test_offset_fails_when_no_search_closes(outputs):
    assert [search["status"] for search in searches(output(outputs, "offset_not_applied"))] == [4, 4, 4]
    with pytest.raises(GiselError, match="margin_mv is printed 0 times"):
        figures(outputs, "offset_not_applied", ("margin_mv",))


# carry2_chain

def trials(outputs: dict, key: str) -> list[dict[str, float]]:
    found = echoed(output(outputs, key), "trial")
    print(f"  trials {[(trial['low'], trial['passed']) for trial in found]}")
    return found


def test_chain_finds_the_low_time_where_done_falls(outputs):
    # the stand-in's time constants of 1 ps, on the solver's steps, leave its limit a few ps off the formula
    found = figures(outputs, "chain")
    print(f"  limit {CHAIN_LIMIT_NS:.4f} ns")
    assert CHAIN_LIMIT_NS - 0.01 <= found["low_ns"] <= CHAIN_LIMIT_NS + 0.05
    assert found["wrong"] == 0

    # Each later stage starts once the NAND below it has risen to half the supply, 0.693 time constants after
    # the stage below fell, and takes 0.3 ns; DONE rises the same way after the last stage.
    forward = NAND_TAU_NS * math.log(2)
    assert found["ripple_ns"] == pytest.approx(0.3 + 3 * (forward + 0.3), abs=0.005)
    assert found["done_ns"] == pytest.approx(found["ripple_ns"] + forward, abs=0.002)
    assert found["early"] == 0

    # every EN of stages 1 to 3 decays as DONE does, so at the CLK rise it stands where the NAND's RC puts it
    assert found["en_v"] == pytest.approx(VDD * math.exp(-(found["low_ns"] - PRECHARGE_NS) / NAND_TAU_NS), rel=0.1)
    assert found["en_v"] < 0.1 * VDD

    # The reference trial at the long end predicts the limit from its own precharge; the next trial, half a
    # step under it, fails, and the one a step above passes, which closes the search to 50 ps.
    found_trials = trials(outputs, "chain")
    predicted = echoed(output(outputs, "chain"), "predicted")[0]["low"]
    assert predicted == pytest.approx(CHAIN_LIMIT_NS, abs=0.01)
    assert [(trial["low"], trial["passed"]) for trial in found_trials] == [
        (6, 1), (pytest.approx(predicted - 0.025, abs=1e-4), 0), (pytest.approx(predicted + 0.025, abs=1e-4), 1)]
    assert searches(output(outputs, "chain"))[0]["status"] == 1


def test_chain_low_time_just_either_side_of_the_limit(outputs):
    # a bracket whose long end is 20 ps past the stand-in's limit closes, and one 20 ps short of it fails there
    assert CHAIN_LIMIT_NS <= figures(outputs, "chain_just_long_enough")["low_ns"] <= CHAIN_LIMIT_NS + 0.02
    assert [trial["passed"] for trial in trials(outputs, "chain_just_too_short")] == [0]
    assert searches(output(outputs, "chain_just_too_short"))[0]["status"] == 2
    with pytest.raises(GiselError, match="low_ns is printed 0 times"):
        figures(outputs, "chain_just_too_short", ("low_ns",))


def test_chain_takes_done_at_ten_percent(outputs):
    # A NAND whose output settles at 9 % of the supply reaches 10 % after ln(91) time constants; one that
    # settles at 11 % never does, so no low time passes.
    expected = PRECHARGE_NS + NAND_TAU_NS * math.log(91)
    assert expected - 0.01 <= figures(outputs, "chain_done_settles_under", ("low_ns",))["low_ns"] <= expected + 0.05
    assert searches(output(outputs, "chain_done_settles_over"))[0]["status"] == 2
    with pytest.raises(GiselError, match="low_ns is printed 0 times"):
        figures(outputs, "chain_done_settles_over", ("low_ns",))


@pytest.mark.parametrize("key, status", [("chain_short_end_passes", 4), ("chain_wrong", 2), ("chain_stuck", 2)])
def test_chain_fails_when_the_bracket_does_not_hold(outputs, key, status):
    # a chain that precharges within 0.5 ns passes at the short end; a wrong or stuck chain fails at the long end
    assert searches(output(outputs, key))[0]["status"] == status
    with pytest.raises(GiselError, match="low_ns is printed 0 times"):
        figures(outputs, key, ("low_ns",))
    if status == 2:
        with pytest.raises(GiselError, match="ripple_ns is printed 0 times"):
            figures(outputs, key, ("ripple_ns",))


def test_chain_counts_the_wrong_decisions_of_the_long_end(outputs):
    # a stand-in biased to carry decides wrong in every stage of the two additions whose carries are 0
    assert figures(outputs, "chain_wrong", ("wrong",))["wrong"] == 8
    assert [trial["passed"] for trial in trials(outputs, "chain_wrong")] == [0]


def test_chain_losing_output_just_either_side_of_ninety_percent(outputs):
    # the output that must stay high dips to 91 % of the supply in one run and to 89 % in the other
    assert figures(outputs, "chain_dips_under", ("wrong", "low_ns"))["wrong"] == 0
    assert figures(outputs, "chain_dips_over", ("wrong",))["wrong"] == 12
    assert searches(output(outputs, "chain_dips_over"))[0]["status"] == 2


def test_driven_chain_matches_the_chain_on_ideal_drivers(outputs):
    # the stand-in buffers and inverters follow their inputs at once, so the driven chain is the chain
    chain = figures(outputs, "chain")
    driven = figures(outputs, "chain_driven")
    for name, value in chain.items():
        assert driven[name] == pytest.approx(value, abs=0.002), name
    assert figures(outputs, "chain_driven_wrong", ("wrong",))["wrong"] == 8


def test_chain_counts_stages_that_fire_before_en(outputs):
    # a stand-in that starts on CLK alone, and waits for its carry pair, follows the pair before the NAND
    # below it has risen
    found = figures(outputs, "chain_fires_early", ("early", "low_ns"))
    assert found["early"] == 3


@pytest.mark.parametrize("key", ["chain_lost_measure", "chain_driven_lost_measure"])
def test_chain_fails_on_a_lost_measure(outputs, key):
    with pytest.raises(GiselError, match="done_lost"):
        output(outputs, key)


# reading figures and running decks

@pytest.mark.parametrize("text, words", [
    ("errors = 0\n", "delay_ns is printed 0 times"),
    ("errors = 0\ndelay_ns = nan\n", "delay_ns is 'nan', not a number"),
    ("errors = 0\ndelay_ns = 0.5.1\n", "not a number"),
    ("errors = 0\ndelay_ns = inf\n", "not a number"),
    ("errors = 0\nerrors = 1\ndelay_ns = 0.5\n", "errors is printed 2 times"),
    ("errors = \ndelay_ns = 0.5\n", "errors is '', not a number"),
])
def test_garbled_or_missing_figures_fail(text, words):
    print(f"refusing {text!r}")
    with pytest.raises(GiselError, match=words):
        benches.figures(text, ("errors", "delay_ns"), "test")


@pytest.mark.parametrize("text, words", [
    ("wrong = 0\nripple_ns = 2\ndone_ns = 2.1\nearly = 0\nen_v = 0.1\n", "low_ns is printed 0 times"),
    ("ripple_ns = 2\ndone_ns = 2.1\nearly = 0\nlow_ns = 1.9\nen_v = 0.1\n", "wrong is printed 0 times"),
    ("wrong = 1x\nripple_ns = 2\ndone_ns = 2.1\nearly = 0\nlow_ns = 1.9\nen_v = 0.1\n", "wrong is '1x', not a number"),
    ("wrong = 0\nripple_ns = 2\ndone_ns = 2.1\nearly = 0\nlow_ns = 1.9e\nen_v = 0.1\n", "low_ns is '1.9e', not a number"),
    ("wrong = 0\nripple_ns = 2\ndone_ns = 2.1\nearly = 0\nlow_ns = 1.9\nlow_ns = 2.0\nen_v = 0.1\n", "printed 2 times"),
])
def test_garbled_or_missing_chain_figures_fail(text, words):
    print(f"refusing {text!r}")
    with pytest.raises(GiselError, match=words):
        benches.figures(text, benches.FIGURES["carry2_chain"], "test")


def test_figures_read_the_printed_values():
    found = benches.figures("const.margin_ps = 1.2e+02\nmargin_ps_extra = 3\nlatest_ps = 5\n", ("margin_ps",), "test")
    assert found == {"margin_ps": 120.0}


def test_missing_deck_and_cell_fail(tmp_path):
    with pytest.raises(GiselError, match="no bench deck"):
        benches.run(tmp_path / "none.sp", [FAKES], CORNER, None, tmp_path / "run")
    with pytest.raises(GiselError, match="no cell netlist"):
        benches.run(benches.BENCHES / "carry2_lsb.sp", [tmp_path / "none.spice"], CORNER, None, tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x when v(a)=5 rise=1\n"
                    "print x\n.endc\n")
    with pytest.raises(GiselError, match="failed"):
        benches.run(deck, [], CORNER, None, tmp_path / "run")


def test_every_bench_deck_is_there():
    for name in benches.FIGURES:
        deck = benches.BENCHES / f"{name}.sp"
        print(f"{deck.name}: {deck.read_text().splitlines()[0]}")
        assert deck.read_text().startswith(f"* {name}: ")
