"""Carry stage plan, its weights, and the planted fault"""

import itertools
import json
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gisel.cells import carry2, weights
from gisel.cells.plan import Device
from gisel.logic import Expression
from gisel.tech import NFET, PFET, GiselError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/carry_on_lsb_device.patch"
EXCHANGE = ROOT / "tests/cases/carry_exchange_ci_a0.patch"
TRUE_SIDE_ONLY = ROOT / "tests/cases/carry_true_side_only.patch"
DATA_PINS = ("A1", "B1", "A0", "B0", "CI")

# the four states that tie when the carry moves on the true side only, worked by hand
TRUE_SIDE_TIES = {(1, 0, 1, 1, 0), (0, 1, 1, 1, 0), (1, 0, 0, 0, 1), (0, 1, 0, 0, 1)}

DECIDE = """
import json

import gisel
from gisel.cells import carry2, weights
from gisel.logic import Expression

found = weights.weights(carry2.devices(), Expression(carry2.LEGAL).pins())
print(json.dumps({
    "package": gisel.__file__,
    "true_units": list(carry2.TRUE_UNITS),
    "complement_units": list(carry2.COMPLEMENT_UNITS),
    "gates": {d.name: d.gate for d in carry2.devices()},
    "true": found.true,
    "complement": found.complement,
    "decisions": [[[d.state[pin] for pin in ("A1", "B1", "A0", "B0", "CI")], d.margin, d.verdict]
                  for d in weights.decisions(carry2.devices(), carry2.CARRY, carry2.LEGAL)],
}))
"""


def data_state(state: dict[str, int]) -> tuple[int, ...]:
    return tuple(state[pin] for pin in DATA_PINS)


def unit(name: str, gate: str, inner: str = "XP", w: float = 0.75, fingers: int = 1, source: str = "T",
         model: str = NFET) -> Device:
    return Device(name, model, w, 0.5, fingers, inner, gate, source, "VNB")


def small_stage(*extra: Device) -> tuple[Device, ...]:
    """A one-input comparator: A against A_N, one unit each."""
    return (unit("MT0", "A"), unit("MC0", "A_N", "XN"), *extra)


# plan weights and truth table

def test_plan_weights():
    print("counting the unit devices of each input on each side of gisel_carry2_1")
    found = weights.weights(carry2.devices(), Expression(carry2.LEGAL).pins())
    assert found.true == {"A1": 2, "B1": 2, "A0": 1, "B0": 1, "CI": 1}
    assert found.complement == {"A1_N": 2, "B1_N": 2, "A0_N": 1, "B0_N": 1, "CI_N": 1}
    assert (found.w, found.l) == (carry2.UNIT_W, carry2.GATE_L) == (0.75, 0.5)


def test_carry_truth_table():
    print("comparing CARRY with 2a1 + 2b1 + a0 + b0 + ci >= 4 over every legal state")
    legal = Expression(carry2.LEGAL)
    carry = Expression(carry2.CARRY)
    pins = legal.pins()
    allowed = [state for state in (dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins)))
               if legal(state)]
    assert len(allowed) == 32
    assert {data_state(state) for state in allowed} == set(itertools.product((0, 1), repeat=5))
    for state in allowed:
        a1, b1, a0, b0, ci = data_state(state)
        assert all(state[f"{pin}_N"] == 1 - state[pin] for pin in DATA_PINS)
        assert carry(state) == int(2 * a1 + 2 * b1 + a0 + b0 + ci >= 4), state


def test_plan_decides_every_state_right():
    print("judging the 32 legal states of the plan by unit count")
    found = weights.decisions(carry2.devices(), carry2.CARRY, carry2.LEGAL)
    assert len(found) == 32
    for decision in found:
        a1, b1, a0, b0, ci = data_state(decision.state)
        total = 2 * a1 + 2 * b1 + a0 + b0 + ci
        assert decision.verdict == "right", decision
        assert abs(decision.margin) >= 1
        assert decision.margin == total - (7 - total)


def test_signoff_configuration_matches_plan():
    print("comparing the sign-off entry of gisel_carry2_1 with the plan")
    config = tomllib.loads((ROOT / "signoff/gisel.toml").read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "gisel_carry2_1")
    assert entry["legal"] == carry2.LEGAL and entry["precharge"] == "!CLK"
    assert "gisel_carry2_1" in config["library"]["cells"]
    faults = [fault for fault in config["fault"] if fault["patch"] == FAULT.relative_to(ROOT).as_posix()]
    assert sorted(fault["fails"] for fault in faults) == ["logic", "spec:carry2_errors"]


# the two sides of the plan

def signature(device: Device) -> tuple:
    return device.model, device.w, device.l, device.fingers


def test_sides_hold_the_same_devices():
    true, complement = carry2.side("true"), carry2.side("complement")
    print(f"comparing the {len(true)} devices of the true side with the {len(complement)} of the complement side")
    counts = {name: Counter(signature(d) for d in devices) for name, devices in (("true", true), ("complement",
                                                                                                 complement))}
    for kind, count in sorted(counts["true"].items()):
        print(f"  {kind}: {count} on each side")
    assert counts["true"] == counts["complement"]
    assert len(true) == len(complement)


def test_complement_side_is_the_true_side_with_each_net_swapped():
    true, complement = carry2.SIDES["true"], carry2.SIDES["complement"]
    image = {true[key]: complement[key] for key in ("inner", "latch", "other", "middle", "out")}
    image.update({unit: f"{unit}_N" for unit in carry2.TRUE_UNITS})
    image.update({f"F{true['key']}{k}": f"F{complement['key']}{k}" for k in range(carry2.TAIL_PAIRS)})

    def terminals(device: Device) -> tuple:
        return (signature(device), *(image.get(net, net) for net in (device.drain, device.gate, device.source,
                                                                     device.body)))

    print(f"mapping the true side's nets onto the complement side's: {image}")
    assert Counter(terminals(d) for d in carry2.side("true")) == Counter(
        (signature(d), d.drain, d.gate, d.source, d.body) for d in carry2.side("complement"))


@pytest.mark.parametrize("side", ["true", "complement"])
def test_devices_named_for_their_side(side):
    nets = carry2.SIDES[side]
    key = nets["key"]
    own = {nets[name] for name in ("inner", "latch", "middle", "out")}
    names = [device.name for device in carry2.side(side)]
    print(f"{side} side, key {key}, nets {sorted(own)}: {' '.join(names)}")
    for name in names:
        on_net = re.fullmatch(r"M[NPR](\w+)", name)
        assert re.fullmatch(rf"M[UF]?{key}\d+", name) or (on_net and on_net.group(1) in own), name


@pytest.mark.parametrize("side", ["true", "complement"])
def test_tail_pairs_in_series(side):
    key = carry2.SIDES[side]["key"]
    devices = carry2.side(side)
    upper = [d for d in devices if d.gate == "EN"]
    foot = [d for d in devices if d.gate == "CLK" and d.model == NFET]
    print(f"{side}: {len(upper)} upper tail nfets on EN, {len(foot)} foot nfets on CLK")
    assert len(upper) == len(foot) == carry2.TAIL_PAIRS
    nodes = set()
    for finger in upper:
        assert finger.model == NFET and finger.drain == "T" and (finger.w, finger.fingers) == (carry2.TAIL_W, 1)
        (below,) = [d for d in foot if d.drain == finger.source]
        assert below.source == "VGND" and (below.w, below.fingers) == (carry2.TAIL_W, 1)
        assert re.fullmatch(rf"F{key}\d+", finger.source), finger.source
        nodes.add(finger.source)
    assert len(nodes) == carry2.TAIL_PAIRS

    # each foot node joins its pair and nothing else in the whole plan
    for node in nodes:
        touching = [d.name for d in carry2.devices() if node in (d.drain, d.gate, d.source)]
        assert len(touching) == 2, (node, touching)


def test_every_device_on_exactly_one_side():
    true, complement = carry2.side("true"), carry2.side("complement")
    plan = carry2.plan(1)
    names = [d.name for d in plan.devices]
    print(f"{len(names)} devices: {len(true)} on the true side, {len(complement)} on the complement side")
    assert len(names) == len(set(names))
    assert not {d.name for d in true} & {d.name for d in complement}
    assert sorted(names) == sorted(d.name for d in true + complement)
    assert set(plan.devices) == set(true) | set(complement)


@pytest.mark.parametrize("setting, value", [("TAIL_PAIRS", 7), ("TAIL_PAIRS", 9), ("CROSS_NFET_FINGERS", 3),
                                            ("CROSS_NFET_FINGERS", 5)])
def test_layout_refuses_odd_tail_pairs_and_other_latch_fingers(monkeypatch, setting, value):
    monkeypatch.setattr(carry2, setting, value)
    plan = carry2.plan(1)
    print(f"drawing the stage with {setting} = {value}")
    with pytest.raises(GiselError, match="even number of tail pairs, four cross-coupled"):
        plan.layout()


def test_latch_nodes_carry_equal_loads():
    print("comparing the gate and diffusion loads on the latch nodes Q and QN")
    plan = carry2.plan(1)
    assert plan.gate_area("Q") == plan.gate_area("QN") > 0
    for net in ("Q", "QN"):
        assert net not in {port.name for port in plan.ports}
    width = {net: sum(device.w * device.fingers for device in plan.devices if net in (device.drain, device.source))
             for net in ("Q", "QN")}
    assert width["Q"] == pytest.approx(width["QN"])


# checker on garbled and small plans

def test_unit_of_another_width_refused():
    print("refusing a unit of W 1.0 um among units of 0.75 um")
    with pytest.raises(GiselError, match="W 1 L 0.5"):
        weights.weights(small_stage(unit("MC1", "A_N", "XN", w=1.0)), ["A", "A_N"])


@pytest.mark.parametrize("device", [
    unit("MT1", "A", inner="Q"),
    unit("MT1", "A", source="VGND"),
    unit("MT1", "A", inner="T"),
    unit("MT1", "A", model=PFET),
])
def test_unit_off_the_sides_refused(device):
    print(f"refusing unit {device.name} from {device.source} to {device.drain}, a {device.model}")
    with pytest.raises(GiselError, match="MT1"):
        weights.weights(small_stage(device), ["A", "A_N"])


@pytest.mark.parametrize("kept, missing", [(0, "XN"), (1, "XP")])
def test_missing_side_refused(kept, missing):
    print(f"refusing a plan with no unit on {missing}")
    with pytest.raises(GiselError, match=f"no unit lies between T and {missing}"):
        weights.weights((small_stage()[kept],), ["A", "A_N"])


def test_garbled_function_refused():
    print("refusing a function that names a pin outside the legal states, and a plan with no input device")
    with pytest.raises(GiselError, match="names B"):
        weights.decisions(small_stage(), "A & B", "A ^ A_N")
    with pytest.raises(GiselError, match="no device"):
        weights.weights(small_stage(), ["B"])


def test_fingers_count_as_units():
    print("counting a two-finger unit as two units")
    found = weights.weights(small_stage(unit("MT1", "A", fingers=2)), ["A", "A_N"])
    assert found.true == {"A": 3} and found.complement == {"A_N": 1}


@pytest.mark.parametrize("true, complement, units", [({"A": 2}, {"B": 1}, 1), ({"A": 1}, {"B": 2}, -1)])
def test_margin_just_past_a_tie(true, complement, units):
    print(f"judging a margin of {units} unit against both expected values")
    found = weights.Weights(true, complement, 0.75, 0.5)
    assert weights.margin(found, {"A": 1, "B": 1}) == units
    assert weights.verdict(units, 1) == ("right" if units > 0 else "wrong")
    assert weights.verdict(units, 0) == ("wrong" if units > 0 else "right")
    assert weights.verdict(0, 0) == weights.verdict(0, 1) == "tie"


def test_small_stage_decisions():
    print("judging a one-input stage against A, against !A, and with equal sides")
    right = weights.decisions(small_stage(), "A", "A ^ A_N")
    assert [(d.state["A"], d.margin, d.verdict) for d in right] == [(0, -1, "right"), (1, 1, "right")]
    wrong = weights.decisions(small_stage(), "!A", "A ^ A_N")
    assert [d.verdict for d in wrong] == ["wrong", "wrong"]
    tied = weights.decisions(small_stage(unit("MC1", "A", "XN")), "A", "A ^ A_N")
    assert [(d.state["A"], d.margin, d.verdict) for d in tied] == [(0, -1, "right"), (1, 0, "tie")]


# patches on a copy of the project

def patched(tmp_path: Path, patch: Path) -> dict:
    """Apply `patch` to a copy of gisel/ and tests/, and judge the copied plan in its own interpreter."""
    copy = tmp_path / "project"
    for folder in ("gisel", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    print(f"  applying {patch.relative_to(ROOT)} to {copy}")
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", *extra, "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "fuzz" not in result.stdout and "FAILED" not in result.stdout, result.stdout

    # the working folder comes first on sys.path, so the copy's package is imported
    result = subprocess.run([sys.executable, "-c", DECIDE], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert Path(found["package"]).resolve().is_relative_to(copy.resolve()), found["package"]
    return found


def test_patch_headers():
    print("reading the first lines of the fault and case patches")
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    for case in (EXCHANGE, TRUE_SIDE_ONLY):
        first = case.read_text().splitlines()[0].lower()
        assert "test case" in first and "not a fault" in first, case


@pytest.fixture(scope="module")
def judged(tmp_path_factory) -> dict[Path, dict]:
    """The fault and the two cases, each judged on its own copy, the three interpreters running at once."""
    patches = (FAULT, EXCHANGE, TRUE_SIDE_ONLY)
    with ThreadPoolExecutor(len(patches)) as executor:
        runs = [executor.submit(patched, tmp_path_factory.mktemp(patch.stem), patch) for patch in patches]
        return {patch: run.result() for patch, run in zip(patches, runs)}


def test_fault_moves_the_carry_onto_the_a0_units(judged):
    index = carry2.TRUE_UNITS.index("A0")
    gates = judged[FAULT]["gates"]
    plan = {d.name: d.gate for d in carry2.devices()}
    changed = {name: (plan[name], gate) for name, gate in gates.items() if plan.get(name) != gate}
    print(f"the fault changes {changed}")
    assert set(gates) == set(plan)
    assert changed == {f"MT{index}": ("A0", "CI"), f"MC{index}": ("A0_N", "CI_N")}
    assert not {"A0", "A0_N"} & set(gates.values())


def test_fault_decides_wrongly(judged):
    print("judging the plan with the carry pair on the A0 and A0_N units")
    found = judged[FAULT]
    assert found["true"] == {"CI": 2, "B0": 1, "B1": 2, "A1": 2}
    assert found["complement"] == {"CI_N": 2, "B0_N": 1, "B1_N": 2, "A1_N": 2}
    verdicts = {tuple(state): (units, verdict) for state, units, verdict in found["decisions"]}
    assert verdicts[(1, 0, 1, 1, 0)] == (-1, "wrong")
    assert all(verdict != "tie" for _, verdict in verdicts.values())
    print(f"  wrong on {sorted(state for state, (_, verdict) in verdicts.items() if verdict == 'wrong')}")


def test_exchange_keeps_every_margin(judged):
    print("judging the plan with CI and A0 exchanged on both sides")
    found = judged[EXCHANGE]
    assert found["true_units"].index("A0") == carry2.TRUE_UNITS.index("CI")
    assert found["true_units"].index("CI") == carry2.TRUE_UNITS.index("A0")
    plan = [[list(data_state(d.state)), d.margin, d.verdict]
            for d in weights.decisions(carry2.devices(), carry2.CARRY, carry2.LEGAL)]
    assert found["decisions"] == plan


def test_true_side_only_ties(judged):
    print("judging the plan with the carry on A0's unit on the true side only")
    found = judged[TRUE_SIDE_ONLY]
    assert found["complement_units"] == list(carry2.COMPLEMENT_UNITS)
    verdicts = {tuple(state): verdict for state, _, verdict in found["decisions"]}
    assert {state for state, verdict in verdicts.items() if verdict == "tie"} == TRUE_SIDE_TIES
    assert "wrong" not in verdicts.values()


# listed misses hook

PROBE = """
def test_fails():
    assert 1 == 2


def test_passes():
    pass
"""

MISS = """
[[miss]]
case = "{case}"
run = "pytest"
seen = "1 is not 2"
reason = "a probe of the hook"
"""


@pytest.mark.parametrize("misses, status, shown", [
    (MISS.format(case="tests/test_probe.py::test_fails"), 0, "1 passed, 1 xfailed"),
    (MISS.format(case="tests/test_probe.py::test_gone"), 4, "lists cases that do not exist"),
    (MISS.format(case="tests/test_probe.py::test_fails").replace('reason = "a probe of the hook"', ""), 4,
     "needs exactly case, run, seen, reason"),
])
def test_listed_misses_hook(tmp_path, misses, status, shown):
    print(f"running the listed misses hook on a probe project, expecting exit {status}")
    (tmp_path / "tests").mkdir()
    shutil.copy(ROOT / "tests/conftest.py", tmp_path / "tests/conftest.py")
    (tmp_path / "pyproject.toml").write_text('[tool.pytest.ini_options]\ntestpaths = ["tests"]\n')
    (tmp_path / "tests/test_probe.py").write_text(PROBE)
    (tmp_path / "tests/misses.toml").write_text(misses)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == status, output
    assert shown in output, output
