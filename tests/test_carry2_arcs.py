"""Carry-stage rising-edge tables against plain runs"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gisel import cells, grid
from gisel.characterise import clocked, include
from gisel.corners import SPEC_CORNERS, Corner
from gisel.views import liberty
from test_fa_side_states import time_bound

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "build" / "lib"
CELL = "gisel_carry2_1"
PLAN = cells.get(CELL)

# the corners of the delay grid, and two points where the EN tables once lay beyond their bound
POINTS = ((0, 0), (0, 5), (5, 0), (5, 5), (4, 0), (5, 1))

# CLK rises 1 ns into a run, sharply, and EN, for an arc from EN, 5 ns after that
CLOCK_NS = 1.0
SHARP_SLEW_NS = 0.05
ENABLE_NS = 6.0
SETTLE_NS = 4.0


def plain_deck(corner: Corner, models: Path, related: str, pin: str, slew: float, load: float,
               states: list[dict[str, int]]) -> str:
    """One run per state: data pins at their levels, the related pin rising once, the load on `pin` alone."""
    vdd = corner.vdd
    ramp = slew / (grid.SLEW_HIGH - grid.SLEW_LOW)
    sharp = SHARP_SLEW_NS / (grid.SLEW_HIGH - grid.SLEW_LOW)
    data = [name for name in clocked.data_pins(PLAN)]
    lines = [f"* plain runs of {related} to {pin} of {CELL} at {corner.name}", f".include {models}",
             f".temp {corner.temp:g}", f".include {EXTRACTED / f'{CELL}.spice'}",
             f"xdut {' '.join(port.name.lower() for port in PLAN.ports)} {CELL}",
             f"vvpwr vpwr 0 {vdd}", f"vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             f"c{pin.lower()} {pin.lower()} 0 {load:g}f"]
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in data]
    edge = ENABLE_NS if related == "EN" else CLOCK_NS
    if related == "EN":
        lines.append(f"vclk clk 0 pwl(0 0 {CLOCK_NS}n 0 {CLOCK_NS + sharp:.6g}n {vdd})")
        lines.append(f"ven en 0 pwl(0 0 {edge}n 0 {edge + ramp:.6g}n {vdd})")
    else:
        lines.append(f"vclk clk 0 pwl(0 0 {edge}n 0 {edge + ramp:.6g}n {vdd})")
        lines.append(f"ven en 0 {vdd}")
    lines += [".option method=gear reltol=1e-4 trtol=1 chgtol=1e-16", ".control", "set num_threads=1"]

    # run each state from its operating point with CLK low
    half, high, low = 0.5 * vdd, grid.SLEW_HIGH * vdd, grid.SLEW_LOW * vdd
    for number, state in enumerate(states):
        lines += [f"alter @v{name.lower()}[dc] = {state[name] * vdd:g}" for name in data]
        lines += [f"tran 5p {edge + ramp + SETTLE_NS:.6g}n 0 50p",
                  f"meas tran delay{number} trig v({related.lower()}) val={half:g} rise=1 "
                  f"targ v({pin.lower()}) val={half:g} fall=1 td={edge - 0.5:g}n",
                  f"meas tran slew{number} trig v({pin.lower()}) val={high:g} fall=1 "
                  f"targ v({pin.lower()}) val={low:g} fall=1 td={edge - 0.5:g}n",
                  f"echo run {number} delay $&delay{number} slew $&slew{number}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def run_states(corner: Corner, models: Path, related: str, pin: str, point: tuple[int, int], folder: Path
               ) -> dict[str, list[float]]:
    """Delay and fall transition in ns of every state in which `pin` falls, at one grid point."""
    states = [{name: value for name, value in state} for state in
              next(arc for arc in clocked.arcs(PLAN) if (arc.related, arc.pin) == (related, pin)).states]
    i, j = point
    slew, load = grid.SLEWS_NS[i], grid.LOADS_FF[j] * PLAN.drive
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(plain_deck(corner, models, related, pin, slew, load, states))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {"delay": [], "slew": []}
    for line in result.stdout.splitlines():
        parts = line.split()
        if parts[:1] == ["run"]:
            if len(parts) != 6 or parts[2] != "delay" or parts[4] != "slew":
                raise AssertionError(f"{folder}: cannot read '{line}'")
            found["delay"].append(float(parts[3]) * 1e9)
            found["slew"].append(float(parts[5]) * 1e9)
    if len(found["delay"]) != len(states):
        raise AssertionError(f"{folder}: {len(found['delay'])} of {len(states)} runs printed their figures\n"
                             + result.stdout[-2000:])
    return found


def outside(entry: float, values: list[float]) -> float | None:
    """How far a table entry lies beyond its bound of the slowest value, or None within it."""
    if not values:
        raise AssertionError("no state to compare")
    slowest = max(values)
    excess = abs(entry - slowest) - time_bound(slowest)
    return excess if excess > 0 else None


@pytest.mark.signoff_figures
@pytest.mark.parametrize("corner", list(SPEC_CORNERS))
def test_rising_edge_tables_against_plain_runs(corner, tmp_path):
    library = LIBRARIES / f"{liberty.library_name(corner)}.lib"
    if not library.is_file():
        raise AssertionError(f"no {library}; run make lib")
    view = liberty.load(library).cells[CELL]
    models = include.write(SPEC_CORNERS[corner].process, tmp_path / "models")
    jobs = [(related, pin, point) for related in ("CLK", "EN") for pin in ("CO", "CO_N") for point in POINTS]
    print(f"running {len(jobs)} arcs and points of {CELL} at {corner} in every state, each from a plain deck")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        runs = list(pool.map(lambda job: run_states(SPEC_CORNERS[corner], models, *job,
                                                    tmp_path / f"{job[0]}_{job[1]}_{job[2][0]}_{job[2][1]}"), jobs))
    failed = []
    for (related, pin, (i, j)), found in zip(jobs, runs):
        timing = next(item for item in view.timings
                      if (item.related, item.pin, item.timing_type) == (related, pin, "rising_edge"))
        for table, figure in (("cell_fall", "delay"), ("fall_transition", "slew")):
            entry = timing.tables[table].values[i][j]
            excess = outside(entry, found[figure])
            line = (f"{related}-{pin} {table} at ({i}, {j}): table {entry * 1000:.2f} ps, slowest of "
                    f"{len(found[figure])} states {max(found[figure]) * 1000:.2f} ps")
            print(f"  {line}")
            if excess is not None:
                failed.append(f"{line}, {excess * 1000:.2f} ps past the bound")
    assert not failed, "\n".join(failed)


# the bound on made-up figures

@pytest.mark.parametrize("entry, values, within", [
    (0.1049, [0.100, 0.090], True), (0.1051, [0.090, 0.100], False),
    (0.0951, [0.100, 0.090], True), (0.0949, [0.090, 0.100], False),
    (0.0219, [0.020, 0.010], True), (0.0221, [0.010, 0.020], False),
])
def test_bound_just_inside_and_past(entry, values, within):
    print(f"table {entry} against states {values}")
    assert (outside(entry, values) is None) is within


def test_no_state_refused():
    with pytest.raises(AssertionError, match="no state"):
        outside(0.1, [])
