"""Antenna data of the cell LEFs"""

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from gisel import build, cells, tech
from gisel.tech import GiselError
from gisel.views import lef
from gisel.views.techlef import site_lef, tech_lef
from test_techlef import run_openroad

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
INVERTERS = ("gisel_inv_1", "gisel_inv_2", "gisel_inv_4")


def pin_areas(name: str) -> dict[str, dict[str, float]]:
    """ANTENNAGATEAREA and ANTENNADIFFAREA of every pin of a cell's LEF."""
    plan = cells.get(name)
    text = lef.macro(plan, plan.layout())
    areas = {}
    for pin, body in re.findall(r"^  PIN (\w+)\n(.*?)^  END \1$", text, re.M | re.S):
        areas[pin] = {key: float(value) for key, value in re.findall(r"(ANTENNA\w+AREA) ([\d.]+) ;", body)}
    return areas


@pytest.mark.parametrize("name, fingers", [("gisel_inv_1", 1), ("gisel_inv_2", 2), ("gisel_inv_4", 4)])
def test_gate_area_against_hand_calculation(name, fingers):
    hand = fingers * (0.75 * 0.5 + 1.5 * 0.5)
    areas = pin_areas(name)
    print(f"{name}: ANTENNAGATEAREA of A is {areas['A']}, by hand {hand} um2")
    assert areas["A"] == {"ANTENNAGATEAREA": pytest.approx(hand, abs=1e-6)}
    assert set(areas["Y"]) == {"ANTENNADIFFAREA"}
    assert all(areas[pin] == {} for pin in ("VGND", "VPWR", "VPB", "VNB"))


def test_supply_only_cells_have_no_antenna_data():
    for name in ("gisel_tap_1", "gisel_fill_1"):
        print(f"checking that {name} has no antenna data")
        assert all(areas == {} for areas in pin_areas(name).values())


def extracted_areas(netlist: str, net: str) -> float:
    """Sum of ad and as of every device terminal on `net` in a Magic netlist."""
    total = 0.0
    devices = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert devices, "the extracted netlist holds no device"
    for fields in devices:
        drain, source = fields[1], fields[3]
        sizes = dict(field.split("=") for field in fields if "=" in field)
        if drain == net:
            total += float(sizes["ad"])
        if source == net:
            total += float(sizes["as"])
    return total


def test_diff_area_against_extraction(tmp_path):
    print("building the inverters and extracting them with signoff extract")
    binary = shutil.which("signoff")
    assert binary, "the signoff command is not on PATH"
    (tmp_path / "signoff").mkdir()
    for name in ("gisel.toml", "gisel.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    assert build.main(["--out", str(tmp_path / "build"), "--cells", *INVERTERS]) == 0
    result = subprocess.run([binary, "extract", "signoff/gisel.toml", *INVERTERS], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    for name in INVERTERS:
        netlist = (tmp_path / "build" / "extracted" / f"{name}.spice").read_text()
        extracted = extracted_areas(netlist, "Y")
        written = pin_areas(name)["Y"]["ANTENNADIFFAREA"]
        print(f"  {name}: ANTENNADIFFAREA of Y is {written}, ad and as on Y sum to {extracted} um2")
        assert written == pytest.approx(extracted, rel=1e-3)


def test_extracted_area_sum_reads_both_terminals():
    print("summing ad and as of a hand-written netlist")
    netlist = ("X0 Y A VGND VNB nfet ad=0.2 pd=1 as=0.1 ps=1 w=0.75 l=0.5\n"
               "X1 VPWR A Y VPB pfet ad=0.4 pd=1 as=0.3 ps=1 w=1.5 l=0.5\n")
    assert extracted_areas(netlist, "Y") == pytest.approx(0.5)
    with pytest.raises(AssertionError, match="no device"):
        extracted_areas("* empty\n", "Y")


def test_input_reaching_no_gate_refused():
    print("refusing an inverter whose devices have their gates off A")
    plan = cells.get("gisel_inv_1")
    moved = replace(plan, devices=tuple(replace(device, gate="B") for device in plan.devices))
    with pytest.raises(GiselError, match="input A reaches no gate"):
        lef.macro(moved, moved.layout())


def test_output_reaching_no_diffusion_refused():
    print("refusing an inverter whose drains are drawn off Y")
    plan = cells.get("gisel_inv_1")
    canvas = plan.layout()
    canvas.diffusion_nm2.pop("Y")
    with pytest.raises(GiselError, match="output Y reaches no diffusion"):
        lef.macro(plan, canvas)


def test_openroad_antenna_check_uses_the_data(tmp_path):
    print("running check_antennas on two 1.1 mm met1 wires into gisel_inv_1")
    plan = cells.get("gisel_inv_1")
    (tmp_path / "gisel_inv_1.lef").write_text(lef.macro(plan, plan.layout()))
    (tmp_path / "tech.lef").write_text(tech_lef())
    (tmp_path / "site.lef").write_text(site_lef())
    shutil.copy(CASES / "antenna_wires.def", tmp_path)
    (tmp_path / "check.tcl").write_text("read_lef tech.lef\nread_lef site.lef\nread_lef gisel_inv_1.lef\n"
                                        "read_def antenna_wires.def\ncheck_antennas -verbose\n")
    output, problems = run_openroad(tmp_path / "check.tcl")
    assert problems == [], output

    # only the wire from the block pin, with no diode, breaks ar.met1.1
    assert "Found 1 net violations" in output, output
    assert re.findall(r"^Net: (\S+)", output, re.M) == ["bare"], output
    ratios = re.findall(r"Partial area ratio:\s+([\d.]+)\n\s+Required ratio:\s+([\d.]+) \(Side area\) \(VIOLATED\)",
                        output)
    assert len(ratios) == 1, output

    # met1 side area 2 x thickness x length over the gate area of A
    length = 1100.88
    thickness = next(layer.thickness_um for layer in tech.ROUTING_LAYERS if layer.name == "met1")
    hand = 2 * thickness * length / pin_areas("gisel_inv_1")["A"]["ANTENNAGATEAREA"]
    found, required = map(float, ratios[0])
    print(f"  met1 partial ratio {found}, by hand {hand:.2f}, required {required}")
    assert found == pytest.approx(hand, rel=0.02)
    assert required == tech.ANTENNA_RULES["met1"].ratio
