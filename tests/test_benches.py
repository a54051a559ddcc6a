"""Carry-stage benches on stand-in cells"""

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
FAKES = CASES / "bench_fakes.spice"
CORNER = SPEC_CORNERS[TYPICAL]

# every run of the tests below, by key: the bench, the stand-ins' parameters and a patch to the deck; all
# but one run of carry2_setup search one pattern of bits 1 and 0 instead of four
RUNS = {
    "lsb": ("carry2_lsb", {"fake_delay": 0.3, "fake_delay_n": 0.3}, None),
    "lsb_co_slower": ("carry2_lsb", {"fake_delay": 0.45, "fake_delay_n": 0.3}, None),
    "lsb_co_n_slower": ("carry2_lsb", {"fake_delay": 0.3, "fake_delay_n": 0.45}, None),
    "lsb_under_limit": ("carry2_lsb", {"fake_delay": 0.595, "fake_delay_n": 0.595}, None),
    "lsb_over_limit": ("carry2_lsb", {"fake_delay": 0.605, "fake_delay_n": 0.605}, None),
    "lsb_carries_on_3": ("carry2_lsb", {"fake_bias": 1.5}, None),
    "lsb_drops_4": ("carry2_lsb", {"fake_bias": -1.5}, None),
    "lsb_stuck": ("carry2_lsb", {"fake_stuck": 1}, None),
    "lsb_feels_the_wire": ("carry2_lsb", {"fake_kick": 10, "fake_latch_r": 1e12}, None),
    "setup": ("carry2_setup", {"fake_late": 0.2}, None),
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
    "offset_under_limit": ("carry2_offset", {"fake_offset": 0.49}, None),
    "offset_over_limit": ("carry2_offset", {"fake_offset": 0.51}, None),
    "offset_carries_on_3": ("carry2_offset", {"fake_bias": 1.5}, None),
    "offset_drops_4": ("carry2_offset", {"fake_bias": -1.5}, None),
    "offset_not_applied": ("carry2_offset", {"fake_offset": 0.8}, CASES / "offset_not_applied.patch"),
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


def searches(text: str) -> list[dict[str, float]]:
    """The search lines that a bench echoes, as numbers by word."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["search"]:
            found.append({words[i]: float(words[i + 1]) for i in range(1, len(words) - 1, 2)})
    return found


# carry2_lsb

def test_lsb_finds_no_error_and_the_stage_delay(outputs):
    found = figures(outputs, "lsb")
    assert found["errors"] == 0
    assert found["delay_ns"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("key", ["lsb_co_slower", "lsb_co_n_slower"])
def test_lsb_takes_the_slower_output(outputs, key):
    assert figures(outputs, key)["delay_ns"] == pytest.approx(0.45, abs=0.002)


@pytest.mark.parametrize("key, passes", [("lsb_under_limit", True), ("lsb_over_limit", False)])
def test_lsb_delay_just_either_side_of_the_limit(outputs, key, passes):
    assert (figures(outputs, key)["delay_ns"] <= 0.6) == passes


@pytest.mark.parametrize("key", ["lsb_carries_on_3", "lsb_drops_4"])
def test_lsb_counts_every_wrong_decision(outputs, key):
    # a bias of 1.5 units decides the 7 legal states of weighted sum 3 as carries, and -1.5 the 7 of sum 4 as
    # none, in each of the five load sets
    assert figures(outputs, key)["errors"] == 35


def test_lsb_switching_wire_reaches_the_latch(outputs):
    # The stand-in's latch nodes float, so the wire's edge leaves qn 0.145 V from q, which a kick of 10 units
    # per volt turns into 1.45 units: the rising wire carries the states of weighted sum 3, and the falling
    # one drops those of sum 4. The runs without the wire stay right.
    assert figures(outputs, "lsb_feels_the_wire", ("errors",))["errors"] == 14
    wrong = [line.split()[5] for line in output(outputs, "lsb_feels_the_wire").splitlines()
             if line.startswith("wrong decision")]
    assert wrong == ["3"] * 7 + ["4"] * 7


def test_lsb_gives_no_delay_when_nothing_falls(outputs):
    assert figures(outputs, "lsb_stuck", ("errors",))["errors"] == 160
    with pytest.raises(GiselError, match="delay_ns is printed 0 times"):
        figures(outputs, "lsb_stuck", ("delay_ns",))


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


@pytest.mark.parametrize("key, passes", [("setup_under_limit", False), ("setup_over_limit", True)])
def test_setup_margin_just_either_side_of_the_limit(outputs, key, passes):
    # a NAND lag of 118 or 141 ps forwards the split 82 or 98 ps before CLK, so a stage that still decides on
    # a split 10 ps after its CLK has a margin of 92 or 108 ps against the limit of 100 ps
    assert (figures(outputs, key)["margin_ps"] >= 100) == passes


def test_setup_fails_when_the_forwarded_split_is_too_late(outputs):
    # a stage that needs its pair split 150 ps before CLK fails on the 100 ps that the NAND gives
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

@pytest.mark.parametrize("key, open_sense", [("offset", None), ("offset_ties_high", 1), ("offset_ties_low", 0)])
def test_offset_margin_is_the_gate_shift_that_the_stage_bears(outputs, key, open_sense):
    found = figures(outputs, key, ("margin_mv", "correct", "margin_carry0_mv", "margin_carry1_mv", "margin_tie_mv"))
    assert found["correct"] == 1
    assert found["margin_mv"] == pytest.approx(800, abs=12)
    for sense in (0, 1):
        expected = 3000 if sense == open_sense else pytest.approx(800, abs=12)
        assert found[f"margin_carry{sense}_mv"] == expected
    assert found["margin_tie_mv"] == (3000 if open_sense == 0 else pytest.approx(800, abs=12))


@pytest.mark.parametrize("key, passes", [("offset_under_limit", False), ("offset_over_limit", True)])
def test_offset_margin_just_either_side_of_the_limit(outputs, key, passes):
    assert (figures(outputs, key)["margin_mv"] >= 500) == passes


@pytest.mark.parametrize("key", ["offset_carries_on_3", "offset_drops_4"])
def test_offset_wrong_without_offset_is_not_correct(outputs, key):
    assert figures(outputs, key, ("correct",))["correct"] == 0
    with pytest.raises(GiselError, match="margin_mv is printed 0 times"):
        figures(outputs, key, ("margin_mv",))


def test_offset_fails_when_no_search_closes(outputs):
    assert [search["status"] for search in searches(output(outputs, "offset_not_applied"))] == [4, 4, 4]
    with pytest.raises(GiselError, match="margin_mv is printed 0 times"):
        figures(outputs, "offset_not_applied", ("margin_mv",))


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
        benches.figures(text, benches.FIGURES["carry2_lsb"], "test")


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
