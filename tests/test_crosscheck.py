"""Cross-checks of the characterised inverter"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gisel import build, cells, tech
from gisel.characterise import include
from gisel.corners import TYPICAL
from test_liberty import liberty_file

ROOT = Path(__file__).resolve().parents[1]
CELL = "gisel_inv_1"
EPSILON_0 = 8.8541878128e-12
COMBINED = Path("libs.tech/combined")

# the typical corner of the specification
VDD = 3.0
TEMP = 27.0


def kit_file(relative: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be read"
    path = Path(root) / tech.KIT / COMBINED / relative
    assert path.is_file(), f"the kit file {path} is missing"
    return path


def joined(path: Path) -> str:
    """A SPICE file without comments and with its continuation lines joined, as ngspice reads it."""
    text = re.sub(r"^\*.*\n", "", path.read_text(), flags=re.M)
    return re.sub(r"\n\+", " ", re.sub(r";.*$", "", text, flags=re.M))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    """gisel_inv_1 drawn and extracted afresh, as make extract does it."""
    folder = tmp_path_factory.mktemp("extract")
    print(f"building {CELL} and extracting it with signoff extract")
    binary = shutil.which("signoff")
    assert binary, "the signoff command is not on PATH"
    (folder / "signoff").mkdir()
    for name in ("gisel.toml", "gisel.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    assert build.main(["--out", str(folder / "build"), "--cells", CELL]) == 0
    result = subprocess.run([binary, "extract", "signoff/gisel.toml", CELL], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def inverter():
    """The inverter's group in the typical Liberty file, read with liberty-parser."""
    path = liberty_file(TYPICAL)
    print(f"reading {CELL} from {path}")
    library = parse_liberty(path.read_text())
    conditions = library.get_groups("operating_conditions")[0]
    assert conditions["voltage"] == pytest.approx(VDD) and conditions["temperature"] == pytest.approx(TEMP)
    found = library.get_groups("cell", CELL)
    assert len(found) == 1, f"{path} holds no cell {CELL}"
    return found[0]


# kit parameters

def parameters() -> dict[str, str]:
    """Global and typical-corner parameters of the kit, as `.lib ... tt` sets them."""
    library = joined(kit_file("sky130.lib.spice"))
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", library, re.M | re.S)
    assert section, "sky130.lib.spice has no tt section"
    texts = [section.group(1), joined(kit_file("continuous/models_global.spice")),
             joined(kit_file("continuous/parameters_fet_tt.spice"))]
    found = {}
    for text in texts:
        for line in re.findall(r"^\.param\b(.*)$", text, re.M):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line):
                found[name.lower()] = value
    return found


class Resolver(dict):
    """Names of kit parameters, each evaluated when an expression first needs it."""

    def __init__(self, raw: dict[str, str]):
        super().__init__()
        self.raw = raw

    def __missing__(self, name: str) -> float:
        key = name.lower()
        assert key in self.raw, f"the kit defines no parameter {name}"
        self[name] = evaluate(self.raw[key], self)
        return self[name]


def evaluate(text: str, names: Resolver) -> float:
    expression = text.strip().strip("{}").replace("^", "**")
    return float(eval(expression, {"__builtins__": {}}, names))


def model_card(device: str, l_um: float, w_um: float, keys: tuple[str, ...]) -> dict[str, float]:
    """Capacitance parameters of a kit device, from the binned BSIM4 cards that its subcircuit calls.

    The cards are read from libs.tech/combined/continuous/models_fet.spice; a card whose bin edge
    meets the device size must agree with its neighbour, so the bin rule does not matter.
    """
    text = joined(kit_file("continuous/models_fet.spice"))
    body = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S | re.I)
    assert body, f"models_fet.spice has no subckt {device}"
    instance = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M)
    assert instance, f"the subckt {device} holds no device"
    base = instance.group(1)

    # pick every bin that holds the size
    names = Resolver(parameters())
    chosen = []
    for name, card in re.findall(rf"^\.model\s+({re.escape(base)}\.\d+)\s+\w+\s+(.*)$", text, re.M | re.I):
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", card)}
        low_l, high_l = float(values["lmin"]) * 1e6, float(values["lmax"]) * 1e6
        low_w, high_w = float(values["wmin"]) * 1e6, float(values["wmax"]) * 1e6
        if low_l <= l_um <= high_l and low_w <= w_um <= high_w:
            chosen.append((name, values))
    assert chosen, f"no card of {base} holds l={l_um} w={w_um}"
    found = {}
    for key in keys:
        figures = {evaluate(values[key], names) for _, values in chosen}
        assert len(figures) == 1, f"{key} of {device} differs between {[name for name, _ in chosen]}"
        found[key] = figures.pop()
    print(f"  {device} l={l_um} w={w_um}: {', '.join(name for name, _ in chosen)}: {found}")
    return found


def wire_capacitances(netlist: Path, net: str) -> dict[str, float]:
    """Extracted capacitors from `net` to every other net, in fF."""
    found = {}
    for _, first, second, value in re.findall(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)", netlist.read_text(), re.M):
        if net in (first, second):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + float(value) * 1e15
    assert found, f"{netlist} holds no capacitor on {net}"
    return found


# input capacitance

def test_input_capacitance_against_hand_calculation(inverter, netlist):
    pin = inverter.get_groups("pin", "A")[0]
    measured = float(pin["capacitance"]) * 1000
    plan = cells.get(CELL)
    print(f"{CELL}: Liberty capacitance of A at {TYPICAL} is {measured:.3f} fF")

    # gate oxide from toxe and epsrox, overlaps from cgso and cgdo, capacitive length from dlc,
    # all in the kit's cards of sky130_fd_pr__nfet_g5v0d10v5 and __pfet_g5v0d10v5 (models_fet.spice)
    devices = [device for device in plan.devices if device.gate == "A"]
    assert sum(device.w * device.l * device.fingers for device in devices) == pytest.approx(plan.gate_area("A"))
    drawn = intrinsic = overlap = 0.0
    for device in devices:
        card = model_card(device.model, device.l, device.w, ("toxe", "epsrox", "dlc", "cgso", "cgdo"))
        oxide = EPSILON_0 * card["epsrox"] / card["toxe"] * 1e3
        width = device.w * device.fingers
        drawn += oxide * width * device.l
        intrinsic += oxide * width * (device.l - 2 * card["dlc"] * 1e6)
        assert device.drain == "Y", f"{device.name} has its drain on {device.drain}, not on Y"
        # the source overlap sees the swing once, the drain overlap twice as Y swings the other way
        overlap += (card["cgso"] + 2 * card["cgdo"]) * width * 1e9
    wires = wire_capacitances(netlist, "A")
    wiring = sum(value * (2 if other == "Y" else 1) for other, value in wires.items())
    hand = intrinsic + overlap + wiring
    print(f"  oxide over the drawn gate area {plan.gate_area('A')} um2: {drawn:.3f} fF; over the capacitive "
          f"length: {intrinsic:.3f} fF")
    print(f"  overlaps, source once and drain twice: {overlap:.3f} fF")
    listed = ", ".join(f"{other} {value:.3f}" for other, value in wires.items())
    print(f"  extracted wiring on A, A-Y twice: {wiring:.3f} fF ({listed})")
    print(f"  hand {hand:.3f} fF, Liberty {measured:.3f} fF, ratio {measured / hand:.3f}")

    # Below threshold, about 0.8 V of the 3 V swing, each channel is only depleted and its gate sees less than the
    # full oxide, which can take a quarter off the intrinsic part and so up to a fifth off the hand figure. The
    # fringe and bias-dependent overlap terms left out (cf, cgsl, cgdl) add less than 5 %.
    assert 0.80 <= measured / hand <= 1.05


# switching energy

def energy_table(inverter, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    """A power table of the A-Y arc: slews in ns, loads in fF and energies in pJ."""
    output = inverter.get_groups("pin", "Y")[0]
    groups = [group for group in output.get_groups("internal_power") if group["related_pin"] == "A"]
    assert len(groups) == 1, "the A-Y arc has no single internal_power group"
    found = groups[0].get_groups(name)
    assert len(found) == 1, f"the A-Y arc has no {name}"
    slews = [float(part) for part in str(found[0]["index_1"][0]).strip('"').split(",")]
    loads = [float(part) * 1000 for part in str(found[0]["index_2"][0]).strip('"').split(",")]
    return slews, loads, found[0].get_array("values").tolist()


def test_internal_energy_holds_no_load_energy(inverter):
    slews, loads, rise = energy_table(inverter, "rise_power")
    _, _, fall = energy_table(inverter, "fall_power")
    internal = [rise[0][j] + fall[0][j] for j in range(len(loads))]
    load_energy = [load * 1e-3 * VDD ** 2 for load in loads]
    print(f"{CELL} at {slews[0]} ns: internal energy {internal[0]:.4f} pJ at {loads[0]:g} fF and "
          f"{internal[-1]:.4f} pJ at {loads[-1]:g} fF")
    difference = internal[-1] - internal[0]
    spread = load_energy[-1] - load_energy[0]
    print(f"  change {difference:.4f} pJ against a load energy change of {spread:.4f} pJ")

    # subtracting C_L V^2 half or twice would leave or remove half the load energy change
    assert abs(difference) < 0.1 * spread

    # on a swapped edge the rise energy would carry the load energy and the fall energy its negative
    print(f"  at {loads[-1]:g} fF: rise {rise[0][-1]:.4f} pJ, fall {fall[0][-1]:.4f} pJ, "
          f"C_L V^2 {load_energy[-1]:.4f} pJ")
    assert abs(rise[0][-1]) < 0.1 * load_energy[-1]
    assert abs(fall[0][-1]) < 0.1 * load_energy[-1]


def read_figures(path: Path, names: list[str]) -> dict[str, float]:
    assert path.is_file(), f"ngspice wrote no {path}"
    found = {}
    for line in path.read_text().splitlines()[1:]:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        assert match, f"cannot read '{line}' in {path}"
        found[match.group(1)] = float(match.group(2))
    assert set(found) == set(names), f"{path} holds {sorted(found)}, not {sorted(names)}"
    return found


def test_internal_energy_against_a_second_simulation(inverter, netlist, tmp_path):
    slews, loads, rise = energy_table(inverter, "rise_power")
    _, _, fall = energy_table(inverter, "fall_power")
    slew, load = slews[0], loads[0]
    ramp = slew / 0.6
    start, half = 0.2, 4.0
    begin, end = start - 0.1, start - 0.1 + 2 * half
    print(f"simulating one input cycle of {CELL} at {slew} ns and {load:g} fF")

    # write the deck
    ports = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist.read_text(), re.M | re.I)
    assert ports, f"{netlist} holds no subckt {CELL}"
    names = ["qpwr_fall", "qpb_fall", "qpwr_rise", "qpb_rise", "vbegin", "vhalf", "vend"]
    deck = [
        f"* internal energy of {CELL} over one input cycle",
        f".include {include.write('tt', tmp_path / 'models')}",
        ".option seed=1",
        f".temp {TEMP:g}",
        f".include {netlist}",
        f"xdut {' '.join(port.lower() for port in ports.group(1).split())} {CELL}",
        f"vvpwr vpwr 0 {VDD:g}",
        f"vvpb vpb 0 {VDD:g}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"va a 0 pwl(0 0 {start}n 0 {start + ramp:.6f}n {VDD:g} {start + half}n {VDD:g} "
        f"{start + half + ramp:.6f}n 0)",
        f"cload y 0 {load:g}f",
        ".control",
        "set num_threads=1",
        f"tran 1p {end + 0.1:g}n 0 1p",
        f"meas tran qpwr_fall integ i(vvpwr) from={begin:g}n to={begin + half:g}n",
        f"meas tran qpb_fall integ i(vvpb) from={begin:g}n to={begin + half:g}n",
        f"meas tran qpwr_rise integ i(vvpwr) from={begin + half:g}n to={end:g}n",
        f"meas tran qpb_rise integ i(vvpb) from={begin + half:g}n to={end:g}n",
        f"meas tran vbegin find v(y) at={begin:g}n",
        f"meas tran vhalf find v(y) at={begin + half:g}n",
        f"meas tran vend find v(y) at={end:g}n",
        "echo cycle > figures.txt",
        f"print {' '.join(names)} >> figures.txt",
        "quit",
        ".endc",
        ".end",
    ]
    (tmp_path / "cycle.sp").write_text("\n".join(deck) + "\n")

    # run it
    binary = shutil.which("ngspice")
    assert binary, "ngspice is not on PATH"
    result = subprocess.run([binary, "-b", "cycle.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = read_figures(tmp_path / "figures.txt", names)

    # the output must have settled at both ends of each half cycle
    for name, level in (("vbegin", VDD), ("vhalf", 0.0), ("vend", VDD)):
        assert abs(figures[name] - level) < 0.01 * VDD, f"Y is at {figures[name]:.3f} V at {name}"

    # energies from the supplies; leakage over 8 ns is about 1e-7 pJ and is left in
    load_energy = load * 1e-3 * VDD ** 2
    falling = -VDD * (figures["qpwr_fall"] + figures["qpb_fall"]) * 1e12
    rising = -VDD * (figures["qpwr_rise"] + figures["qpb_rise"]) * 1e12 - load_energy
    print(f"  second simulation: output fall {falling:.5f} pJ, output rise less C_L V^2 {rising:.5f} pJ, "
          f"cycle {falling + rising:.5f} pJ")
    print(f"  Liberty: fall_power {fall[0][0]:.5f} pJ, rise_power {rise[0][0]:.5f} pJ, "
          f"sum {fall[0][0] + rise[0][0]:.5f} pJ; C_L V^2 is {load_energy:.5f} pJ")

    # Both runs use the same models and netlist and differ only in time step and window, which moves the energy
    # by far less than 1.5 fJ; a load energy counted half, twice or on the wrong edge moves it by 4.5 fJ or more.
    tolerance = 0.0015
    assert falling + rising == pytest.approx(fall[0][0] + rise[0][0], abs=tolerance)
    assert rising == pytest.approx(rise[0][0], abs=tolerance)
    assert falling == pytest.approx(fall[0][0], abs=tolerance)
