"""Carry-stage figures of the sign-off run against second estimates"""

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gisel import benches
from gisel.cells import carry2
from gisel.characterise import include
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.views import liberty
from test_user_guide import numbers, read_table

pytestmark = pytest.mark.signoff_figures

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "gisel" / "spec"
VALUES = SPEC / "values.csv"
REPORT = ROOT / "doc" / "carry_stage.rst"
CORNERS = tuple(SPEC_CORNERS)
SAMPLES = 30
EXTRACTED = ROOT / "build" / "extracted"
CORNER = SPEC_CORNERS[TYPICAL]
VDD = CORNER.vdd

# the bench's wire on each carry line, the ramps at the clock buffer's input and at the forwarding NAND's input,
# and the CLK pins that the buffer drives
WIRE_FF = 5.0
CLK_RAMP_NS = 0.2
EN_RAMP_NS = 0.2
CLOCK_PINS = 4

# the chain's load on DONE
DONE_FF = 10.0

# split search of the second simulation, in ps against the second stage's EN
RESOLUTION_PS = 5.0
SPAN_PS = 1000.0
LOAD_FF = 24.0


@pytest.fixture(scope="module")
def values() -> dict[tuple[str, str], float]:
    """Each row's figure at each corner, as the last sign-off run wrote them."""
    if not VALUES.is_file():
        pytest.fail(f"no {VALUES}; run make signoff first")
    with VALUES.open() as handle:
        found = {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    print(f"read {len(found)} figures from {VALUES}")
    return found


def report_table(title: str, columns: int) -> dict[str, list[str]]:
    return read_table(REPORT.read_text(), title, columns)


def stated(title: str, row: str, column: int, columns: int = 4) -> float:
    """One number of a table of the report."""
    table = report_table(title, columns)
    assert row in table, f"the report's table '{title}' has no row '{row}'"
    found = numbers(table[row][column])
    assert len(found) == 1, f"'{table[row][column]}' is not one number"
    return found[0]


def run_log(bench: str, point: str) -> str:
    path = SPEC / bench / point / "run.log"
    assert path.is_file(), f"no {path}; run make signoff first"
    return path.read_text()


def figure(values: dict, row: str) -> float:
    key = (row, CORNER.name)
    assert key in values, f"the sign-off run gave no {row} at {CORNER.name}"
    return values[key]


@pytest.fixture(scope="module")
def models(tmp_path_factory) -> Path:
    return include.write(CORNER.process, tmp_path_factory.mktemp("models"))


def simulate(folder: Path, lines: list[str], names: tuple[str, ...], models: Path,
             cells: tuple[str, ...] = ()) -> dict[str, float]:
    """Run a deck of this test as the benches run, with the typical models and the extracted cells."""
    source = folder / "deck" / "second.sp"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text("\n".join(lines) + "\n")
    netlists = [EXTRACTED / f"{cell}.spice" for cell in cells]
    return benches.figures(benches.run(source, netlists, CORNER, models, folder), names, str(source))


SOLVER = [".option method=gear reltol=1e-4 trtol=1 chgtol=1e-16", "vvdd vdd 0 {vdd}"]

# the cells of the benches' own test circuit
BLOCK_CELLS = ("gisel_carry2_1", "gisel_nand2_1", "gisel_fa_1", "gisel_buf_4", "gisel_tiehi_1")


def data_pins(carry: int) -> list[str]:
    """The pins of the one-LSB pattern a1 b1 a0 b0 = 0 1 1 0, with the carry-in at `carry`."""
    levels = {"a1": 0, "b1": 1, "a0": 1, "b0": 0, "ci": carry}
    lines = []
    for pin, level in levels.items():
        lines += [f"v{pin} {pin} 0 {level * VDD:g}", f"v{pin}_n {pin}_n 0 {(1 - level) * VDD:g}"]
    return lines


# delay against the Liberty tables

def lookup(group, slew_ns: float, load_pf: float) -> float:
    """Bilinear interpolation in a table over input slew (index_1) and load (index_2)."""
    slews = [float(value) for value in group["index_1"][0].value.split(",")]
    loads = [float(value) for value in group["index_2"][0].value.split(",")]
    table = group.get_array("values").tolist()
    assert slews[0] <= slew_ns <= slews[-1] and loads[0] <= load_pf <= loads[-1], "point outside the table"
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew_ns)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load_pf)
    x = (slew_ns - slews[i]) / (slews[i + 1] - slews[i])
    y = (load_pf - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j] + (1 - x) * y * table[i][j + 1]
            + x * y * table[i + 1][j + 1])


def pin_capacitance(library, cell: str, pin: str) -> float:
    return float(library.get_groups("cell", cell)[0].get_groups("pin", pin)[0]["capacitance"])


def timing(library, cell: str, pin: str, related: str):
    groups = [group for group in library.get_groups("cell", cell)[0].get_groups("pin", pin)[0].get_groups("timing")
              if liberty.text_of(group["related_pin"]) == related]
    assert groups, f"{cell} has no arc from {related} to {pin}"
    return groups


def arc_estimate(library, related: str, driver: str, driver_pin: str, driver_input: str, ramp_ns: float,
                 pins: int, load_pf: float) -> tuple[float, float]:
    """The rising edge that a driver gives the stage's pin from a straight ramp at its input, and the slower
    falling output from that pin in the Liberty tables: (slew, delay) in ns."""
    pin_pf = pins * pin_capacitance(library, "gisel_carry2_1", related)
    slew = max(lookup(group.get_groups("rise_transition")[0], 0.6 * ramp_ns, pin_pf)
               for group in timing(library, driver, driver_pin, driver_input))
    delay = max(lookup(group.get_groups("cell_fall")[0], slew, load_pf)
                for pin in ("CO", "CO_N") for group in timing(library, "gisel_carry2_1", pin, related)
                if group.get_groups("cell_fall"))
    return slew, delay


def test_delay_against_the_liberty_tables(values):
    path = ROOT / "build" / "lib" / f"{liberty.library_name(CORNER.name)}.lib"
    assert path.is_file(), f"no {path}; run make lib first"
    library = parse_liberty(path.read_text())
    load_pf = (pin_capacitance(library, "gisel_carry2_1", "CI") + pin_capacitance(library, "gisel_nand2_1", "A")
               + pin_capacitance(library, "gisel_fa_1", "CI") + WIRE_FF * 1e-3)

    # CLK from the clock buffer that carries four stages, and EN from the forwarding NAND
    arcs = {"CLK": arc_estimate(library, "CLK", "gisel_buf_4", "X", "A", CLK_RAMP_NS, CLOCK_PINS, load_pf),
            "EN": arc_estimate(library, "EN", "gisel_nand2_1", "Y", "A", EN_RAMP_NS, 1, load_pf)}
    bench = benches.figures(run_log("carry2_lsb", CORNER.name), ("delay_clk_ns", "delay_en_ns"), "carry2_lsb")
    for related, name in (("CLK", "delay_clk_ns"), ("EN", "delay_en_ns")):
        slew, estimate = arcs[related]
        print(f"{related} slew {slew * 1000:.1f} ps, carry load {load_pf * 1000:.2f} fF: Liberty "
              f"{estimate * 1000:.1f} ps, carry2_lsb {bench[name] * 1000:.1f} ps at {CORNER.name}")
        assert bench[name] == pytest.approx(estimate, rel=0.15), related

    # the row takes the slower arc
    estimate = max(delay for _, delay in arcs.values())
    row = figure(values, "carry2_delay")
    assert row == pytest.approx(max(bench.values()), abs=1e-6)
    assert stated("Second estimates at tt_027C_3v00", "carry2_delay", 1) == round(estimate * 1000)
    assert stated("Second estimates at tt_027C_3v00", "carry2_delay", 2) == round(row * 1000)


# offset margin against a small-signal estimate

def test_offset_margin_against_the_unit_current_over_its_gm(values, models, tmp_path):
    """The deciding unit loses its side's one-unit lead once its gate is lowered by I / gm.

    The tail node is where the footed tail's series pairs, their gates at the supply, sink the current of the
    seven units that conduct on a one-LSB vector, with the inner nodes still at the supply. The unit's gm is taken
    at that node, for a 10 mV step of its gate. The estimate is of the margin from ideal levels, since the tie
    cells' own droop is not in it.
    """
    units = len(carry2.TRUE_UNITS)
    pairs = 2 * carry2.TAIL_PAIRS
    device = f"w={carry2.UNIT_W:g} l={carry2.GATE_L:g}"
    tail = f"w={carry2.TAIL_W:g} l={carry2.GATE_L:g} m={pairs}"
    deck = [
        "* deciding unit at the start of evaluation",
        f"vd d 0 {VDD:g}", f"vg g 0 {VDD:g}",
        f"xin d g t 0 sky130_fd_pr__nfet_g5v0d10v5 {device} m={units}",
        f"xupper t g f 0 sky130_fd_pr__nfet_g5v0d10v5 {tail}",
        f"xfoot f g 0 0 sky130_fd_pr__nfet_g5v0d10v5 {tail}",
        f"vd1 d1 0 {VDD:g}", f"vg1 g1 0 {VDD:g}", "vs1 s1 0 0",
        f"xone d1 g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 {device}",
        ".control", "setplot const", "let tail_v = 0", "let unit_a = 0", "let lowered_a = 0",
        "op", "let tail_v = v(t)", "let unit_a = -i(vd) / " + str(units),
        "alter vs1 dc = $&tail_v", "op", "let unit_a = -i(vd1)",
        f"alter vg1 dc = {VDD - 0.01:g}", "op", "let lowered_a = -i(vd1)",
        "let gm_s = (unit_a - lowered_a) / 0.01", "let estimate_mv = 1000 * unit_a / gm_s",
        "print tail_v unit_a gm_s estimate_mv", ".endc"]
    found = simulate(tmp_path, deck, ("tail_v", "unit_a", "gm_s", "estimate_mv"), models)
    bench = benches.figures(run_log("carry2_offset", CORNER.name), ("margin_ideal_mv",), "carry2_offset")
    ratio = bench["margin_ideal_mv"] / found["estimate_mv"]
    print(f"tail node {found['tail_v']:.3f} V, unit {found['unit_a'] * 1e6:.1f} uA, gm {found['gm_s'] * 1e6:.1f} uS: "
          f"I / gm {found['estimate_mv']:.0f} mV, carry2_offset from ideal levels {bench['margin_ideal_mv']:.0f} mV, "
          f"ratio {ratio:.2f}")

    # The unit's current falls more slowly than its tangent, so the stage bears somewhat more than I / gm.
    assert 0.9 <= ratio <= 1.6
    assert figure(values, "carry2_offset_margin") <= bench["margin_ideal_mv"]
    assert stated("Second estimates at tt_027C_3v00", "carry2_offset_margin", 1) == round(found["estimate_mv"])
    assert stated("Second estimates at tt_027C_3v00", "carry2_offset_margin", 2) == round(bench["margin_ideal_mv"])


# offset margin against a lone stage

def lone_offset_deck(carry: int, offset_mv: float) -> list[str]:
    """The stage alone on ideal levels, CLK as a 0.2 ns ramp, EN high and the block load of each carry line as
    a capacitor, with the deciding carry pin lowered by `offset_mv`."""
    right, wrong = ("co_n", "co") if carry else ("co", "co_n")
    pin = "ci" if carry else "ci_n"
    lines = [text for text in data_pins(carry) if not text.startswith(f"v{pin} ")]
    return ["* lone stage with a lowered carry pin", *SOLVER, *lines, f"v{pin} {pin} 0 {VDD - offset_mv / 1000:.6g}",
            f"ven en 0 {VDD:g}", f"vclk clk 0 pwl(0 0 0.5n 0 0.7n {VDD:g})",
            "xdut a1 b1 a0 b0 ci a1_n b1_n a0_n b0_n ci_n clk en 0 0 vdd vdd co co_n gisel_carry2_1",
            f"cl co 0 {LOAD_FF:g}f", f"cl_n co_n 0 {LOAD_FF:g}f",
            ".control", "tran 5p 4n 0 50p",
            f"meas tran fallen find v({right}) at=3.98n",
            f"meas tran kept min v({wrong}) from=0 to=3.98n",
            ".endc"]


def test_offset_margin_against_a_lone_stage(models, tmp_path):
    """The largest lowering of the deciding carry pin at which a lone stage on ideal levels still decides right,
    in both senses, by bisection to 25 mV."""
    def margin(carry: int) -> float:
        def passes(offset_mv: float) -> bool:
            found = simulate(tmp_path / f"carry_{carry}_{offset_mv:.0f}", lone_offset_deck(carry, offset_mv),
                             ("fallen", "kept"), models, ("gisel_carry2_1",))
            return found["fallen"] < 0.1 * VDD and found["kept"] > 0.9 * VDD

        low, high = 0.0, 1600.0
        assert passes(low), f"carry {carry}: the lone stage decides wrong with no offset"
        assert not passes(high), f"carry {carry}: the lone stage still decides right {high:.0f} mV down"
        while high - low > 25:
            middle = (low + high) / 2
            if passes(middle):
                low = middle
            else:
                high = middle
        print(f"  carry {carry}: right {low:.0f} mV down, wrong {high:.0f} mV down")
        return low

    with ThreadPoolExecutor(max_workers=2) as pool:
        second = min(pool.map(margin, (0, 1)))
    bench = benches.figures(run_log("carry2_offset", CORNER.name), ("margin_ideal_mv",), "carry2_offset")
    print(f"offset margin {second:.0f} mV on a lone stage, carry2_offset from ideal levels "
          f"{bench['margin_ideal_mv']:.0f} mV at {CORNER.name}")
    assert 0.75 <= bench["margin_ideal_mv"] / second <= 1.33


# setup margin against a second simulation

def chain_deck(carry: int) -> list[str]:
    """The first stage in the benches' own test circuit, with EN from its own tie cell, its block loads and the
    forwarding NAND, whose output fwd drives EN of the next stage: the first stage's split, and the NAND's
    rise."""
    line, other = ("co_n", "co") if carry else ("co", "co_n")
    half, high, low = 0.5 * VDD, 0.9 * VDD, 0.1 * VDD
    lines = ["* first stage and forwarding NAND", *SOLVER, *data_pins(carry), "xen en 0 0 vdd vdd gisel_tiehi_1",
             f".include {benches.BENCHES / 'carry2_block.inc'}",
             ".control", "tran 5p 6n 0 50p",
             f"meas tran split when v({line})={half:g} fall=1",
             f"meas tran split_hi when v({line})={high:g} fall=1",
             f"meas tran split_lo when v({line})={low:g} fall=1",
             f"meas tran enable when v(fwd)={half:g} rise=1",
             f"meas tran enable_lo when v(fwd)={low:g} rise=1",
             f"meas tran enable_hi when v(fwd)={high:g} rise=1",
             f"meas tran kept min v({other}) from=0 to=5.9n",
             ".endc"]
    return lines


def stage_deck(carry: int, split_ps: float, split_ramp_ns: float, enable_ramp_ns: float) -> list[str]:
    """The second stage alone: CLK high from 0.6 ns, EN as a ramp crossing half the supply at 2 ns, and its
    carry pair both high until the line that falls crosses half the supply `split_ps` after that."""
    line, other = ("ci_n", "ci") if carry else ("ci", "ci_n")
    right, wrong = ("co_n", "co") if carry else ("co", "co_n")
    enable, split = 2.0, 2.0 + split_ps / 1000
    stop = split + 3.0
    lines = ["* second stage with a late split", *SOLVER,
             *[text for text in data_pins(carry) if not text.startswith(("vci ", "vci_n "))],
             f"vclk clk 0 pwl(0 0 0.5n 0 0.7n {VDD:g})",
             f"ven en 0 pwl(0 0 {enable - enable_ramp_ns / 2:.6g}n 0 {enable + enable_ramp_ns / 2:.6g}n {VDD:g})",
             f"v{line} {line} 0 pwl(0 {VDD:g} {split - split_ramp_ns / 2:.6g}n {VDD:g} "
             f"{split + split_ramp_ns / 2:.6g}n 0)",
             f"v{other} {other} 0 {VDD:g}",
             "xsecond a1 b1 a0 b0 ci a1_n b1_n a0_n b0_n ci_n clk en 0 0 vdd vdd co co_n gisel_carry2_1",
             f"cl co 0 {LOAD_FF:g}f", f"cl_n co_n 0 {LOAD_FF:g}f",
             ".control", f"tran 5p {stop:.6g}n 0 50p",
             f"meas tran fallen find v({right}) at={stop - 0.02:.6g}n",
             f"meas tran kept min v({wrong}) from=0 to={stop - 0.02:.6g}n",
             ".endc"]
    return lines


def latest_split(models: Path, folder: Path, carry: int, chain: dict[str, float], forward: float) -> float:
    """The latest split against the second stage's EN, in ps, that it still decides right on, by bisection
    from the split that the NAND forwards `forward` ps before EN."""
    split_ramp = (chain["split_lo"] - chain["split_hi"]) / 0.8 * 1e9
    enable_ramp = (chain["enable_hi"] - chain["enable_lo"]) / 0.8 * 1e9

    def passes(split_ps: float) -> bool:
        found = simulate(folder / f"split_{split_ps:.1f}", stage_deck(carry, split_ps, split_ramp, enable_ramp),
                         ("fallen", "kept"), models, ("gisel_carry2_1",))
        return found["fallen"] < 0.1 * VDD and found["kept"] > 0.9 * VDD

    early, late = -forward, SPAN_PS - forward
    assert passes(early), f"carry {carry}: the second stage fails on the split that the NAND forwards"
    assert not passes(late), f"carry {carry}: the second stage still decides right {late:.0f} ps after EN"
    while late - early > RESOLUTION_PS:
        middle = (early + late) / 2
        if passes(middle):
            early = middle
        else:
            late = middle
    return early


def test_setup_margin_against_a_second_simulation(values, models, tmp_path):
    def margin(carry: int) -> float:
        chain = simulate(tmp_path / f"chain_{carry}", chain_deck(carry),
                         ("split", "split_hi", "split_lo", "enable", "enable_lo", "enable_hi", "kept"), models,
                         BLOCK_CELLS)
        assert chain["kept"] > 0.9 * VDD, f"carry {carry}: the first stage's other output dipped"
        forward = (chain["enable"] - chain["split"]) * 1e12
        latest = latest_split(models, tmp_path / f"stage_{carry}", carry, chain, forward)
        print(f"  carry {carry}: NAND forwards {forward:.0f} ps before EN, latest split {latest:.0f} ps after it")
        return latest + forward

    with ThreadPoolExecutor(max_workers=2) as pool:
        second = min(pool.map(margin, (0, 1)))
    bench = figure(values, "carry2_setup_margin")
    print(f"setup margin {second:.0f} ps from ramps on a lone second stage, carry2_setup {bench:.0f} ps at "
          f"{CORNER.name}")
    assert bench == pytest.approx(second, abs=max(30.0, 0.1 * second))
    assert stated("Second estimates at tt_027C_3v00", "carry2_setup_margin", 1) == round(second)
    assert stated("Second estimates at tt_027C_3v00", "carry2_setup_margin", 2) == round(bench)


# shortest CLK low time of the chain against one stage's precharge and the DONE NAND's fall

def precharge_deck(carry: int) -> list[str]:
    """One stage in the benches' own test circuit, which decides and is then precharged by the block CLK
    falling at 4 ns: CLK fall to the fallen output above 90 %, its rise, and the other output's lowest level."""
    line, other = ("co_n", "co") if carry else ("co", "co_n")
    half, high, low = 0.5 * VDD, 0.9 * VDD, 0.1 * VDD
    return ["* one stage's precharge", *SOLVER, *data_pins(carry), "xen en 0 0 vdd vdd gisel_tiehi_1",
            f".include {benches.BENCHES / 'carry2_block.inc'}",
            ".control", f"alter @vclk_in[pwl] = [ 0 0 0.5n 0 0.7n {VDD:g} 3.9n {VDD:g} 4.1n 0 ]",
            "tran 5p 8n 0 50p",
            f"meas tran fall when v(clk_in)={half:g} fall=1",
            f"meas tran up_lo when v({line})={low:g} rise=1 from=4n",
            f"meas tran up_hi when v({line})={high:g} rise=1 from=4n",
            f"meas tran kept min v({other}) from=0 to=8n",
            ".endc"]


def done_deck(carry: int, ramp_ns: float) -> list[str]:
    """The DONE NAND with the chain's load, whose input from the line that was low rises as the stage's output
    does: input at 90 % to DONE at 10 %."""
    pins = ("b", "a") if carry else ("a", "b")
    high, low = 0.9 * VDD, 0.1 * VDD
    return ["* DONE NAND", *SOLVER, f"v{pins[0]} {pins[0]} 0 pwl(0 0 1n 0 {1 + ramp_ns:.6g}n {VDD:g})",
            f"v{pins[1]} {pins[1]} 0 {VDD:g}", "xdone a b 0 0 vdd vdd done gisel_nand2_1", f"cdone done 0 {DONE_FF:g}f",
            ".control", "tran 5p 5n 0 50p",
            f"meas tran input when v({pins[0]})={high:g} rise=1",
            f"meas tran done when v(done)={low:g} fall=1",
            ".endc"]


def test_chain_low_time_against_precharge_and_done(models, tmp_path):
    """The stages all precharge at once when CLK falls, so the chain's shortest CLK low time is one stage's
    precharge and the fall of the DONE NAND that follows it, from separate runs; the slower carry sets it."""
    def estimate(carry: int) -> float:
        stage = simulate(tmp_path / f"stage_{carry}", precharge_deck(carry), ("fall", "up_lo", "up_hi", "kept"),
                         models, BLOCK_CELLS)
        assert stage["kept"] > 0.9 * VDD, f"carry {carry}: the other output dipped"
        precharge = stage["up_hi"] - stage["fall"]
        ramp = (stage["up_hi"] - stage["up_lo"]) / 0.8 * 1e9
        nand = simulate(tmp_path / f"done_{carry}", done_deck(carry, ramp), ("input", "done"), models,
                        ("gisel_nand2_1",))
        falls = nand["done"] - nand["input"]
        print(f"  carry {carry}: precharge {precharge * 1e9:.3f} ns with a {ramp:.3f} ns rise, DONE falls "
              f"{falls * 1e9:.3f} ns after its input reaches 90 %")
        return (precharge + falls) * 1e9

    with ThreadPoolExecutor(max_workers=2) as pool:
        second = max(pool.map(estimate, (0, 1)))
    bench = benches.figures(run_log("carry2_chain", CORNER.name), ("low_ns",), "carry2_chain")["low_ns"]
    print(f"shortest CLK low time {second:.3f} ns from one stage and the DONE NAND, carry2_chain {bench:.3f} ns at "
          f"{CORNER.name}")
    assert 0.8 <= bench / second <= 1.25


# the chain's stages wait for their EN

@pytest.mark.parametrize("corner", CORNERS)
def test_no_stage_of_the_chain_fires_before_its_en(corner):
    found = benches.figures(run_log("carry2_chain", corner), ("early", "en_v", "low_ns"), f"carry2_chain at {corner}")
    print(f"  {corner}: {found['early']:.0f} stages early, highest EN {found['en_v']:.3f} V at the CLK rise after "
          f"{found['low_ns']:.2f} ns low")
    assert found["early"] == 0


# the report against the sign-off run

ROWS = {
    "carry2_errors (wrong decisions)": ("carry2_errors", 0),
    "carry2_delay (ns)": ("carry2_delay", 3),
    "carry2_setup_margin (ps)": ("carry2_setup_margin", 0),
    "carry2_offset_margin (mV)": ("carry2_offset_margin", 0),
}
# the run of the row carry2_chain_hot beside each corner's own
HOT = "_temp_85_vdd_3.3"

FURTHER = {
    "CLK to the falling output, EN high (ns)": ("carry2_lsb", "delay_clk_ns", 3),
    "EN to the falling output, CLK high (ns)": ("carry2_lsb", "delay_en_ns", 3),
    "slower arc with the switching wire (ns)": ("carry2_lsb", "delay_wire_ns", 3),
    "NAND forwarding lead of EN over the split (ps)": ("carry2_setup", "forward_ps", 0),
    "latest split after EN (ps)": ("carry2_setup", "latest_ps", 0),
    "offset margin, carry-in 0 (mV)": ("carry2_offset", "margin_carry0_mv", 0),
    "offset margin, carry-in 1 (mV)": ("carry2_offset", "margin_carry1_mv", 0),
    "offset margin, carry-in 0 from the tie cells (mV)": ("carry2_offset", "margin_tie_mv", 0),
    "four-stage chain, CLK to the last carry (ns)": ("carry2_chain", "ripple_ns", 3),
    "four-stage chain, CLK to DONE (ns)": ("carry2_chain", "done_ns", 3),
    "four-stage chain, shortest CLK low time (ns)": ("carry2_chain", "low_ns", 2),
    "four-stage chain, highest EN at the CLK rise (V)": ("carry2_chain", "en_v", 3),
    "four-stage chain, stages that fire before EN": ("carry2_chain", "early", 0),
    "four-stage chain, wrong decisions": ("carry2_chain", "wrong", 0),
    "four-stage chain at 3.3 V and 85 C, wrong decisions": ("carry2_chain", "wrong", 0, HOT),
    "four-stage chain at 3.3 V and 85 C, CLK to the last carry (ns)": ("carry2_chain", "ripple_ns", 3, HOT),
    "chain driven by cells, wrong decisions": ("carry2_chain_driven", "wrong", 0),
    "chain driven by cells, CLK to the last carry (ns)": ("carry2_chain_driven", "ripple_ns", 3),
    "chain driven by cells, shortest CLK low time (ns)": ("carry2_chain_driven", "low_ns", 2),
    "chain driven by cells at 3.3 V and 85 C, wrong decisions": ("carry2_chain_driven", "wrong", 0, HOT),
}


def rounded(value: float, digits: int) -> float:
    return round(value, digits) if digits else float(round(value))


def test_report_figures_are_the_sign_off_run(values):
    table = report_table("Carry-stage figures", 4)
    assert set(table) == set(ROWS)
    for label, (row, digits) in ROWS.items():
        for column, corner in enumerate(CORNERS):
            key = (row, corner)
            assert key in values, f"the sign-off run gave no {row} at {corner}"
            print(f"  {row} at {corner}: report {table[label][column]}, sign-off {values[key]:g}")
            assert numbers(table[label][column]) == [rounded(values[key], digits)], (row, corner)


def test_report_further_figures_are_the_sign_off_run():
    table = report_table("Further bench figures", 4)
    assert set(table) == set(FURTHER)
    for label, (bench, name, digits, *point) in FURTHER.items():
        for column, corner in enumerate(CORNERS):
            where = corner + "".join(point)
            found = benches.figures(run_log(bench, where), (name,), f"{bench} at {where}")[name]
            print(f"  {name} at {corner}: report {table[label][column]}, sign-off {found:g}")
            assert numbers(table[label][column]) == [rounded(found, digits)], (name, corner)


def test_report_mismatch_spread_is_the_sign_off_run(values):
    margins, open_senses = [], 0
    for sample in range(1, SAMPLES + 1):
        point = f"{CORNER.name}_sample_{sample}"
        found = benches.figures(run_log("carry2_offset", point),
                                ("margin_mv", "margin_carry0_mv", "margin_carry1_mv", "correct"), point)
        assert values[("carry2_offset_yield", f"{CORNER.name} sample {sample}")] == found["correct"]
        margins.append(found["margin_mv"])
        open_senses += 1000 * VDD in (found["margin_carry0_mv"], found["margin_carry1_mv"])
    mean = sum(margins) / len(margins)
    deviation = (sum((margin - mean) ** 2 for margin in margins) / (len(margins) - 1)) ** 0.5
    print(f"offset margin over {len(margins)} samples: least {min(margins):.0f}, mean {mean:.0f}, "
          f"deviation {deviation:.0f} mV, {open_senses} with one sense open")
    table = read_table(REPORT.read_text(), "Offset margin over the 30 mismatch samples (mV)", 4)
    assert len(table) == 1
    (least, row), = table.items()
    assert numbers(least) + [number for cell in row for number in numbers(cell)] == [
        round(min(margins)), round(mean), round(deviation), open_senses]
