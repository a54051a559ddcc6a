"""Full adder CI sizing"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from gisel import cells
from gisel.cells import fa
from gisel.characterise import include
from gisel.characterise.deck import STEP
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.views import spice

CORNER = SPEC_CORNERS[TYPICAL]

# pfet widths of the sum mirror tried, the drawn one among them
SUM_PFET_WIDTHS = (0.42, 0.63, 0.84, 1.05)

# the rest of a carry stage output's load: the next stage's CI input, a NAND2 input and some wire (fF)
OTHER_LOAD_FF = 10.0

# SUM of the second adder drives a buffer input and its wire (fF)
SUM_LOAD_FF = 5.0


def sized_plan(pfet_w: float):
    """The full adder's plan with every sum-mirror pfet at `pfet_w`."""
    plan = cells.get("gisel_fa_1")
    sum_pfets = {fa.pfet_name(name) for name, (_, _, _, widths) in fa.NFETS.items() if widths == fa.SUM_W}
    return replace(plan, devices=tuple(replace(device, w=pfet_w) if device.name in sum_pfets else device
                                       for device in plan.devices))


def path_deck(models: Path, adder: Path, driver: Path) -> str:
    """An inverter driving adder 0's CI, whose COUT drives adder 1's CI; both adders propagate (A=1, B=0)."""
    vdd = CORNER.vdd
    edges = f"pwl(0 0 1n 0 1.05n {vdd:g} 5n {vdd:g} 5.05n 0)"
    return "\n".join([
        "* full adder CI path at one sum-mirror size",
        f".include {models}",
        f".temp {CORNER.temp:g}",
        f".include {adder}",
        f".include {driver}",
        f"vdd vdd 0 {vdd:g}",

        # driven path
        f"vin in 0 {edges}",
        "xdriver in 0 0 vdd vdd ci0 gisel_inv_1",
        f"cother ci0 0 {OTHER_LOAD_FF:g}f",
        "xfirst vdd 0 ci0 0 0 vdd vdd c1 s0 gisel_fa_1",
        "xsecond vdd 0 c1 0 0 vdd vdd c2 s1 gisel_fa_1",
        f"csum s1 0 {SUM_LOAD_FF:g}f",

        # lone adder for the CI charge
        f"vcharge q 0 {edges}",
        "xlone vdd 0 q 0 0 vdd vdd c3 s3 gisel_fa_1",
        STEP.options(),
        "." + STEP.tran("9n"),
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran inrise when v(in)={vdd / 2:g} rise=1",
        f"meas tran infall when v(in)={vdd / 2:g} fall=1",
        f"meas tran sumrise when v(s1)={vdd / 2:g} rise=1",
        f"meas tran sumfall when v(s1)={vdd / 2:g} fall=1",
        f"meas tran coutrise when v(c1)={vdd / 2:g} rise=1",
        f"meas tran coutfall when v(c1)={vdd / 2:g} fall=1",
        "meas tran charge integ i(vcharge) from=0.9n to=4.9n",
        "quit",
        ".endc",
        ".end",
        ""])


def measured(text: str) -> dict[str, float]:
    """The measurements of one run; a missing or unparsed one fails."""
    values = {}
    for name in ("inrise", "infall", "sumrise", "sumfall", "coutrise", "coutfall", "charge"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise AssertionError(f"ngspice gave no {name}")
        values[name] = float(match.group(1))
    return values


def path_figures(folder: Path, pfet_w: float) -> dict[str, float]:
    """CI input capacitance (fF) and path delays (ps) at sum-mirror pfet width `pfet_w`."""
    folder.mkdir(parents=True, exist_ok=True)
    models = include.write(CORNER.process, folder)
    adder = folder / "adder.spice"
    adder.write_text(spice.schematic(sized_plan(pfet_w)))
    driver = folder / "driver.spice"
    driver.write_text(spice.schematic(cells.get("gisel_inv_1")))
    (folder / "deck.sp").write_text(path_deck(models, adder, driver))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         check=True)
    values = measured(run.stdout)

    # the driver inverts, so a rising input gives a falling CI, a falling COUT and a rising SUM
    return {"cin": -values["charge"] / CORNER.vdd * 1e15,
            "sum_rise": (values["sumrise"] - values["inrise"]) * 1e12,
            "sum_fall": (values["sumfall"] - values["infall"]) * 1e12,
            "cout_rise": (values["coutrise"] - values["infall"]) * 1e12,
            "cout_fall": (values["coutfall"] - values["inrise"]) * 1e12}


@pytest.fixture(scope="module")
def sizes(tmp_path_factory) -> dict[float, dict[str, float]]:
    folder = tmp_path_factory.mktemp("sizing")
    with ThreadPoolExecutor(len(SUM_PFET_WIDTHS)) as executor:
        runs = executor.map(lambda width: path_figures(folder / f"p{width:g}", width), SUM_PFET_WIDTHS)
        found = dict(zip(SUM_PFET_WIDTHS, runs))
    for pfet_w in SUM_PFET_WIDTHS:
        print(f"sum pfets {pfet_w:g} um: CI {found[pfet_w]['cin']:.2f} fF, input to SUM "
              f"{found[pfet_w]['sum_rise']:.0f}/{found[pfet_w]['sum_fall']:.0f} ps, input to COUT "
              f"{found[pfet_w]['cout_rise']:.0f}/{found[pfet_w]['cout_fall']:.0f} ps")
    return found


def test_drawn_sum_mirror_is_among_the_sizes():
    for width in SUM_PFET_WIDTHS:
        resized = [device for device in sized_plan(width).devices if device.w == width and device.name.startswith("MP")]
        print(f"sum pfets at {width:g} um: {len(resized)} of the seven")
        assert len(resized) == 7
    assert fa.SUM_W[1] in SUM_PFET_WIDTHS and fa.SUM_W[0] == 0.42


def test_ci_capacitance_grows_with_the_sum_pfets(sizes):
    capacitances = [sizes[width]["cin"] for width in SUM_PFET_WIDTHS]
    assert capacitances == sorted(capacitances) and len(set(capacitances)) == len(capacitances)


def test_drawn_size_gives_the_fastest_slower_sum_edge(sizes):
    slower = {width: max(sizes[width]["sum_rise"], sizes[width]["sum_fall"]) for width in SUM_PFET_WIDTHS}
    print("slower edge from the input to the second SUM: "
          + ", ".join(f"{width:g} um {delay:.0f} ps" for width, delay in slower.items()))
    assert min(slower, key=slower.get) == fa.SUM_W[1]


def test_a_missing_measurement_fails():
    print("reading a run that lacks the falling SUM")
    text = "inrise = 1e-9\ninfall = 5e-9\nsumrise = 2e-9\ncoutrise = 6e-9\ncoutfall = 2e-9\ncharge = -3e-14\n"
    with pytest.raises(AssertionError, match="no sumfall"):
        measured(text)


def test_a_garbled_measurement_fails():
    print("reading a run whose falling SUM is not a number")
    text = ("inrise = 1e-9\ninfall = 5e-9\nsumrise = 2e-9\nsumfall = failed\ncoutrise = 6e-9\ncoutfall = 2e-9\n"
            "charge = -3e-14\n")
    with pytest.raises(AssertionError, match="no sumfall"):
        measured(text)


def test_user_guide_table_is_this_run(sizes):
    from test_user_guide import GUIDE, numbers, read_table
    title = f"CI sizing (schematic, {CORNER.name}, input edges of 50 ps)"
    rows = read_table(GUIDE.read_text(), title, 4)
    print(f"comparing the {len(rows)} rows of '{title}' with this run")
    assert sorted(float(width) for width in rows) == list(SUM_PFET_WIDTHS)
    for width, (capacitance, to_sum, to_carry) in rows.items():
        found = sizes[float(width)]
        assert numbers(capacitance) == [pytest.approx(found["cin"], abs=0.006)], width
        assert numbers(to_sum) == [pytest.approx(found["sum_rise"], abs=0.6), pytest.approx(found["sum_fall"], abs=0.6)]
        assert numbers(to_carry) == [pytest.approx(found["cout_rise"], abs=0.6),
                                     pytest.approx(found["cout_fall"], abs=0.6)]
