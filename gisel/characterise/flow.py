"""Characterisation of cells at corners"""

import time
from dataclasses import dataclass
from pathlib import Path

from gisel import template
from gisel.cells.plan import CellPlan
from gisel.characterise import deck as decks
from gisel.characterise import grid as grids
from gisel.characterise import logic, pool
from gisel.characterise.corners import Corner
from gisel.characterise.results import ArcFigures, CellFigures, LibraryFigures, PinFigures, Table
from gisel.tech import GiselError

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

# an output has settled once it lies within this share of the supply from its rail
SETTLED = 0.01

State = tuple[tuple[str, int], ...]


@dataclass
class Task:
    """A cell at a corner, with what it needs for its decks."""

    plan: CellPlan
    corner: Corner
    netlist: Path
    ports: tuple[str, ...]
    grid: grids.Grid
    arcs: list[logic.Arc]

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.plan.inputs)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.plan.outputs)


def task(plan: CellPlan, corner: Corner, extracted: Path) -> Task:
    netlist = extracted / f"{plan.name}.spice"
    ports = decks.subckt_ports(netlist, plan.name)
    expected = sorted(port.name for port in plan.ports)
    if sorted(ports) != expected:
        raise GiselError(f"{netlist}: ports {' '.join(ports)} differ from the plan's {' '.join(expected)}")
    inputs = [port.name for port in plan.inputs]
    return Task(plan, corner, netlist, ports, grids.grid(plan.drive), logic.arcs(plan.functions, inputs))


def edge_pattern(arc: logic.Arc, state: State, function: logic.Expression) -> tuple[tuple[str, str], ...]:
    return tuple((edge, arc.output_edge(state, edge, function)) for edge in ("rise", "fall"))


def arc_label(arc: logic.Arc) -> str:
    return f"{arc.related}-{arc.pin}"


def arc_decks(job: Task, arc: logic.Arc, states: list[int], points: list[tuple[int, int]],
              stage: str) -> list[tuple[decks.Deck, dict[str, list[str]]]]:
    """Decks for `arc` in the given side states at the given grid points, one deck per edge pattern and part."""
    function = logic.Expression(job.plan.functions[arc.pin])
    groups: dict[tuple, list[decks.Transient]] = {}
    for index in states:
        state = arc.states[index]
        for i, j in points:
            slew, load = job.grid.slews[i], job.grid.loads[j]
            transient = decks.Transient(f"{i}_{j}_{index}", state, slew, load,
                                        decks.window_ns(slew, load, job.plan.drive))
            groups.setdefault(edge_pattern(arc, state, function), []).append(transient)
    found = []
    for pattern, transients in groups.items():
        parts = decks.split(transients)
        name = f"{arc_label(arc)} {stage}"
        if len(groups) > 1:
            name += " " + " ".join(f"{edge}-{output}" for edge, output in pattern)
        for number, part in enumerate(parts):
            label = name + (f" {number + 1} of {len(parts)}" if len(parts) > 1 else "")
            deck = decks.Deck(job.plan.name, job.corner, label, job.netlist, job.ports, job.inputs, job.outputs,
                              arc.related, arc.pin, pattern, tuple(part))
            found.append((deck, {transient.key: decks.run_names(deck) for transient in part}))
    return found


def leakage_deck(job: Task) -> tuple[decks.Deck, dict[str, list[str]]]:
    states = tuple(tuple(sorted(state.items())) for state in logic.states(list(job.inputs)))
    deck = decks.Deck(job.plan.name, job.corner, "leakage", job.netlist, job.ports, job.inputs, job.outputs,
                      states=states)
    return deck, {str(index): decks.run_names(deck) for index in range(len(states))}


@dataclass(frozen=True)
class Edge:
    """Figures of one input edge of one transient."""

    input_edge: str
    output_edge: str
    delay_ns: float
    slew_ns: float
    energy_pj: float
    charge_fc: float


def edges(deck: decks.Deck, transient: decks.Transient, run: dict[str, float]) -> list[Edge]:
    """Turn one transient's raw figures into delays, slews, internal energies and input charges."""
    vdd = deck.corner.vdd
    found = []
    current_before = sum(run[f"i{supply.lower()}start"] for supply in decks.POWER)
    for index, (input_edge, output_edge) in enumerate(deck.edges):
        level = run[f"vout{index}"]
        target = vdd if output_edge == "rise" else 0.0
        if abs(level - target) > SETTLED * vdd:
            raise GiselError(f"{deck.cell} {deck.label} run {transient.key}: {deck.pin} is at {level:.3f} V at the "
                             f"end of the {input_edge} window, not settled at {target:g} V")
        current_after = sum(run[f"i{supply.lower()}{index}"] for supply in decks.POWER)
        charge = sum(run[f"q{supply.lower()}{index}"] for supply in decks.POWER)
        supplied = -vdd * charge
        leakage = -vdd * (current_before + current_after) / 2 * transient.window_ns * 1e-9
        load = transient.load_ff * 1e-15 * vdd * vdd if output_edge == "rise" else 0.0
        found.append(Edge(input_edge, output_edge, run[f"delay{index}"] * 1e9, run[f"slew{index}"] * 1e9,
                          (supplied - leakage - load) * 1e12, run[f"qin{index}"] * 1e15))
        current_before = current_after
    return found


def slowest(delays: dict[int, float]) -> int:
    """The side state with the greatest delay; of equal delays, the first state."""
    if not delays:
        raise GiselError("no side state to compare")
    return max(sorted(delays), key=lambda index: delays[index])


def keep_states(arc: logic.Arc, probe: list[tuple[decks.Deck, dict]]) -> list[int]:
    """The side states that are slowest at any probe point for either output edge."""
    delays: dict[tuple[str, str], dict[int, float]] = {}
    for deck, runs in probe:
        for transient in deck.transients:
            i, j, index = (int(part) for part in transient.key.split("_"))
            for edge in edges(deck, transient, runs[transient.key]):
                delays.setdefault((f"{i}_{j}", edge.output_edge), {})[index] = edge.delay_ns
    return sorted({slowest(by_state) for by_state in delays.values()})


def tables(job: Task, arc: logic.Arc, sweep: list[tuple[decks.Deck, dict]]) -> tuple[ArcFigures, dict]:
    """Tables of an arc, each point taking the slowest of the swept states, and the input charges at (0, 0)."""
    worst: dict[str, dict[tuple[int, int], float]] = {}
    charges: dict[str, float] = {}
    kept = set()
    for deck, runs in sweep:
        for transient in deck.transients:
            i, j, index = (int(part) for part in transient.key.split("_"))
            kept.add(index)
            for edge in edges(deck, transient, runs[transient.key]):
                for figure, value in (("delay", edge.delay_ns), ("slew", edge.slew_ns), ("energy", edge.energy_pj)):
                    entry = worst.setdefault(f"{figure}_{edge.output_edge}", {})
                    entry[(i, j)] = max(value, entry.get((i, j), value))
                if (i, j) == (0, 0):
                    signed = -edge.charge_fc if edge.input_edge == "rise" else edge.charge_fc
                    charges[edge.input_edge] = max(signed, charges.get(edge.input_edge, signed))

    def table(name: str) -> Table:
        entry = worst.get(name, {})
        missing = [point for point in job.grid.points() if point not in entry]
        if missing:
            raise GiselError(f"{job.plan.name} {arc_label(arc)}: {name} lacks grid points {missing}")
        return Table(job.grid.slews, job.grid.loads,
                     tuple(tuple(entry[(i, j)] for j in range(len(job.grid.loads))) for i in range(len(job.grid.slews))))

    figures = ArcFigures(arc.related, arc.pin, arc.sense, tuple(logic.when(arc.states[index]) for index in sorted(kept)),
                         table("delay_rise"), table("delay_fall"), table("slew_rise"), table("slew_fall"),
                         table("energy_rise"), table("energy_fall"))
    return figures, charges


def leakage(job: Task, deck: decks.Deck, runs: dict) -> tuple[tuple[str, float], ...]:
    """Leakage power in nW of every input state, as power delivered by every source."""
    found = []
    for index, state in enumerate(deck.states):
        levels = dict(state)
        power = 0.0
        for port in job.ports:
            if port in decks.SUPPLIES:
                volts = job.corner.vdd if decks.SUPPLIES[port] == "vdd" else 0.0
            elif port in job.inputs:
                volts = job.corner.vdd * levels[port]
            else:
                continue
            power -= volts * runs[str(index)][f"i(v{port.lower()})"]
        found.append((logic.when(state), power * 1e9))
    return tuple(found)


def cell_figures(job: Task, arcs: list[tuple[ArcFigures, dict]], leak: tuple) -> CellFigures:
    pins = []
    for port in job.plan.inputs:
        charges = [charge for figures, charge in arcs if figures.related == port.name]
        if not charges:
            raise GiselError(f"{job.plan.name}: input {port.name} drives no arc, so it has no capacitance yet")
        rise = max(charge["rise"] for charge in charges) / job.corner.vdd
        fall = max(charge["fall"] for charge in charges) / job.corner.vdd
        pins.append(PinFigures(port.name, "input", rise_capacitance=rise, fall_capacitance=fall,
                               max_transition=job.grid.slews[-1]))
    for port in job.plan.outputs:
        pins.append(PinFigures(port.name, "output", function=job.plan.functions[port.name],
                               max_capacitance=job.grid.loads[-1]))
    supplies = tuple((port.name, PG_TYPES[port.name]) for port in job.plan.ports if port.name in PG_TYPES)
    area = round(job.plan.width * template.ROW_HEIGHT, 4)
    return CellFigures(job.plan.name, area, supplies, tuple(pins), tuple(figures for figures, _ in arcs), leak,
                       dont_use=not job.plan.functions)


def characterise(plans: list[CellPlan], corner: Corner, extracted: Path, work: Path, workers: int) -> LibraryFigures:
    """Characterise every cell at one corner, all decks sharing one pool."""
    start = time.monotonic()
    jobs = [task(plan, corner, extracted) for plan in plans]
    print(f"characterise {corner.name}: {len(plans)} cells on {workers} workers", flush=True)

    # leakage, arcs with one side state, and side-state probes of the others
    first: list[tuple[decks.Deck, dict]] = []
    owners: list[tuple[int, str, logic.Arc | None]] = []
    for number, job in enumerate(jobs):
        first.append(leakage_deck(job))
        owners.append((number, "leakage", None))
        for arc in job.arcs:
            if len(arc.states) == 1:
                items, kind = arc_decks(job, arc, [0], job.grid.points(), "sweep"), "sweep"
            else:
                items, kind = arc_decks(job, arc, list(range(len(arc.states))), job.grid.probes(), "probe"), "probe"
            first += items
            owners += [(number, kind, arc)] * len(items)
    print(f"characterise {corner.name}: leakage, sweeps and side-state probes, {len(first)} decks", flush=True)
    first_runs = pool.run(first, work, workers)

    # sweep the full grid in the slowest side states
    leaks: dict[int, tuple] = {}
    probes: dict[tuple[int, logic.Arc], list] = {}
    sweeps: dict[tuple[int, logic.Arc], list] = {}
    for (number, kind, arc), (deck, _), runs in zip(owners, first, first_runs):
        if kind == "leakage":
            leaks[number] = leakage(jobs[number], deck, runs)
        else:
            (probes if kind == "probe" else sweeps).setdefault((number, arc), []).append((deck, runs))
    second: list[tuple[decks.Deck, dict]] = []
    second_owners: list[tuple[int, logic.Arc]] = []
    for (number, arc), found in probes.items():
        items = arc_decks(jobs[number], arc, keep_states(arc, found), jobs[number].grid.points(), "sweep")
        second += items
        second_owners += [(number, arc)] * len(items)
    if second:
        print(f"characterise {corner.name}: full grid in the slowest side states, {len(second)} decks", flush=True)
        for owner, item, runs in zip(second_owners, second, pool.run(second, work, workers)):
            sweeps.setdefault(owner, []).append((item[0], runs))

    # gather tables, capacitances and leakage
    library = LibraryFigures(corner)
    for number, job in enumerate(jobs):
        arcs = [tables(job, arc, sweeps[(number, arc)]) for arc in job.arcs]
        library.cells.append(cell_figures(job, arcs, leaks[number]))
    print(f"characterise {corner.name}: done in {time.monotonic() - start:.0f} s", flush=True)
    return library
