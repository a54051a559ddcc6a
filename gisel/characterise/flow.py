"""Characterisation of cells at corners"""

import time
from dataclasses import dataclass
from pathlib import Path

from gisel import grid as grids
from gisel import logic
from gisel.cells.plan import CellPlan
from gisel.characterise import deck as decks
from gisel.characterise import bisection, clocked, include, pool
from gisel.corners import Corner
from gisel.figures import (ArcFigures, CellFigures, ConstraintFigures, ConstraintTable, LibraryFigures,
                           PinFigures, Table)
from gisel.tech import GiselError

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

# an output has settled once it lies within this share of the supply from its rail
SETTLED = 0.01

# a leakage current has settled once it moves by less than this share between the two times that are read
LEAKAGE_SETTLED = 0.02

# a leakage below this, in nW, is under the solver's current resolution: a tie cell's supplies carry no current in
# its one state, and its figure comes out as a few 1e-17 A of either sign
LEAKAGE_RESOLUTION_NW = 1e-6

# a clocked cell has few arcs of many long transients, so its arc decks are split finer to keep the pool busy
CLOCKED_ARC_TRANSIENTS = 20

# grid points of one clock slew in one setup and hold deck
CONSTRAINT_POINTS = 2

# Figures whose slowest state at a probe point is swept over the full grid. The energy and input charge tables
# take the largest over those states too; a state that is greatest only in energy is not swept, because on the
# carry stage that would nearly double the sweeps for differences of a few tenths of a percent.
KEPT_FIGURES = ("delay", "slew")

# the order in which the pool takes the first decks, by kind
FIRST_ORDER = ("probe", "constraint", "sweep", "leakage")

State = tuple[tuple[str, int], ...]


@dataclass
class Task:
    """A cell at a corner, with what it needs for its decks."""

    plan: CellPlan
    corner: Corner
    netlist: Path
    models: Path
    ports: tuple[str, ...]
    grid: grids.Grid
    arcs: list[logic.Arc]
    constraint_slews: tuple[float, ...] = grids.CONSTRAINT_SLEWS_NS

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.plan.inputs)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.plan.outputs)


def task(plan: CellPlan, corner: Corner, extracted: Path, models: Path, slews: tuple[float, ...] = grids.SLEWS_NS,
         loads: tuple[float, ...] = grids.LOADS_FF,
         constraint_slews: tuple[float, ...] = grids.CONSTRAINT_SLEWS_NS) -> Task:
    """A cell at a corner, whose decks include `models`, the model include of the corner's process."""
    netlist = extracted / f"{plan.name}.spice"
    ports = decks.subckt_ports(netlist, plan.name)
    include.check_netlist(netlist)
    expected = sorted(port.name for port in plan.ports)
    if sorted(ports) != expected:
        raise GiselError(f"{netlist}: ports {' '.join(ports)} differ from the plan's {' '.join(expected)}")
    inputs = [port.name for port in plan.inputs]
    arcs = clocked.arcs(plan) if plan.clocked else logic.arcs(plan.functions, inputs)
    return Task(plan, corner, netlist, models, ports, grids.grid(plan.drive, slews, loads), arcs,
                grids.constraint_slews(constraint_slews))


def edge_pattern(job: Task, arc: logic.Arc, state: State) -> tuple[tuple[str, str], ...]:
    if job.plan.clocked:
        return clocked.edges(job.plan, arc.related)
    function = logic.Expression(job.plan.functions[arc.pin])
    return tuple((edge, arc.output_edge(state, edge, function)) for edge in ("rise", "fall"))


def arc_label(arc: logic.Arc) -> str:
    return f"{arc.related}-{arc.pin}"


def arc_decks(job: Task, arc: logic.Arc, states: list[int], points: list[tuple[int, int]],
              stage: str) -> list[tuple[decks.Deck, dict[str, list[str]]]]:
    """Decks for `arc` in the given side states at the given grid points, one deck per edge pattern and part."""
    ramped = clocked.ramped_clock(job.plan, arc.related) if job.plan.clocked else ""
    lead = decks.held_lead_ns(decks.HELD_CLOCK_SLEW_NS) if ramped else 0.0
    groups: dict[tuple, list[decks.Transient]] = {}
    for index in states:
        state = arc.states[index]
        for i, j in points:
            slew, load = job.grid.slews[i], job.grid.loads[j]
            transient = decks.Transient(f"{i}_{j}_{index}", state, slew, load,
                                        decks.window_ns(slew, load, job.plan.drive), lead)
            groups.setdefault(edge_pattern(job, arc, state), []).append(transient)
    found = []
    limit = CLOCKED_ARC_TRANSIENTS if job.plan.clocked else decks.MAX_TRANSIENTS
    for pattern, transients in groups.items():
        parts = decks.split(transients, limit)
        name = f"{arc_label(arc)} {stage}"
        if len(groups) > 1:
            name += " " + " ".join(f"{edge}-{output}" for edge, output in pattern)
        for number, part in enumerate(parts):
            label = name + (f" {number + 1} of {len(parts)}" if len(parts) > 1 else "")
            deck = decks.Deck(job.plan.name, job.corner, label, job.netlist, job.models, job.ports, job.inputs,
                              job.outputs, arc.related, arc.pin, pattern, tuple(part),
                              equal_loads=bool(job.plan.clocked), clock=ramped)
            found.append((deck, {transient.key: decks.run_names(deck) for transient in part}))
    return found


def leakage_states(job: Task) -> list[dict[str, int]]:
    """Every input state, or for a clocked cell every legal data state with each state of the clock pins."""
    if not job.plan.clocked:
        return logic.states(list(job.inputs))
    return [{**state, **levels} for levels in logic.states(clocked.clock_pins(job.plan))
            for state in clocked.legal_states(job.plan)]


def leakage_deck(job: Task) -> tuple[decks.Deck, dict[str, list[str]]]:
    states = tuple(tuple(sorted(state.items())) for state in leakage_states(job))
    if not job.plan.clocked:
        deck = decks.Deck(job.plan.name, job.corner, "leakage", job.netlist, job.models, job.ports, job.inputs,
                          job.outputs, states=states)
        return deck, {str(index): decks.run_names(deck) for index in range(len(states))}
    clock = job.plan.clocked.clock
    deck = decks.Deck(job.plan.name, job.corner, "leakage", job.netlist, job.models, job.ports, job.inputs,
                      job.outputs, states=states, watch=job.outputs, clock=clock)
    return deck, {str(index): decks.run_names(deck) + (decks.settled_names() if dict(state)[clock] else [])
                  for index, state in enumerate(states)}


def check_levels(job: Task, deck: decks.Deck, runs: dict) -> None:
    """Refuse a clocked cell's operating point whose outputs are not both high, or not decided as the function says.

    The cell decides only with every clock pin high, and holds both outputs high otherwise.
    """
    clock = job.plan.clocked.clock
    vdd = job.corner.vdd
    for index, state in enumerate(deck.states):
        levels = dict(state)
        run = runs[str(index)]
        sampled = all(levels[pin] for pin in clocked.clock_pins(job.plan))
        falling = clocked.falling_output(job.plan, levels) if sampled else None
        for port in job.outputs:
            volts = run[decks.level_name(deck, port)]
            low = port == falling
            if (volts > bisection.PASS_SHARE * vdd) if low else (volts < (1 - bisection.PASS_SHARE) * vdd):
                raise GiselError(f"{job.plan.name} leakage state {logic.when(state)}: {port} settled at "
                                 f"{volts:.3f} V, not {'low' if low else 'high'}")
        if levels[clock]:
            for supply in decks.POWER:
                late, early = run[decks.current_name(deck, supply)], run[f"early_{supply.lower()}"]
                if abs(late - early) > LEAKAGE_SETTLED * abs(late):
                    raise GiselError(f"{job.plan.name} leakage state {logic.when(state)}: the current of {supply} "
                                     f"moved from {early:.4g} A to {late:.4g} A, so it has not settled")


def point_searches(job: Task, pin: str, groups: list[list[dict[str, int]]], i: int, j: int,
                   searches: list[bisection.Search], earlier: tuple[int, int] | None) -> None:
    """Append the searches of one grid point: per edge, the first state in full and the others where slower.

    The point's first setup and hold start from `earlier`, those of the deck's previous point, or the setup from
    0 ps and the hold from its own state's setup with the sign turned, because the stage samples in a short
    window; the other setups start from the setup before them and the holds from the hold before them. Each
    captured state holds the other clock pin high.
    """
    plan = job.plan
    levels = clocked.side_levels(plan, clocked.constraint_clock(plan, pin))
    clock_slew, data_slew = job.constraint_slews[i], job.constraint_slews[j]
    first_setup = first_hold = None
    for group in groups:
        setup = hold = None
        for state in group:
            captured = tuple(sorted({**state, **levels}.items()))
            right = clocked.falling_output(plan, state)
            other = next(name for name in job.outputs if name != right)
            key = clocked.state_key(plan, state)
            setup_edge = "rise" if state[pin] else "fall"
            hold_edge = "fall" if state[pin] else "rise"

            # start each search
            if setup is not None:
                setup_start = ((setup, 1), None, True)
            elif first_setup is not None:
                setup_start = ((first_setup, 1), None, False)
            elif earlier is not None:
                setup_start = ((earlier[0], 1), bisection.FIRST_STEP_PS, False)
            else:
                setup_start = (0.0, bisection.FIRST_STEP_PS, False)
            setup = len(searches)
            searches.append(bisection.Search(f"setup_{setup_edge}_{i}_{j}_{key}", "setup", captured, setup_edge,
                                             right, other, clock_slew, data_slew, *setup_start))
            if hold is not None:
                hold_start = ((hold, 1), None, True)
            elif first_hold is not None:
                hold_start = ((first_hold, 1), None, False)
            elif earlier is not None:
                hold_start = ((earlier[1], 1), bisection.FIRST_STEP_PS, False)
            else:
                hold_start = ((setup, -1), 2 * bisection.RESOLUTION_PS, False)
            hold = len(searches)
            searches.append(bisection.Search(f"hold_{hold_edge}_{i}_{j}_{key}", "hold", captured, hold_edge, right,
                                             other, clock_slew, data_slew, *hold_start))
            first_setup = setup if first_setup is None else first_setup
            first_hold = hold if first_hold is None else first_hold


def constraint_decks(job: Task) -> list[tuple[bisection.ConstraintDeck, dict[str, list[str]]]]:
    """Setup and hold searches of every pin pair against its own clock pin at every point of the constraint grid.

    A deck holds one pair at up to CONSTRAINT_POINTS points of one clock slew, so that it loads the models once
    for several points and each point's first search starts near the last point's result.
    """
    plan = job.plan
    slews = job.constraint_slews
    load = job.grid.loads[grids.STATED[1]]
    found = []
    for pin, companion in clocked.pairs(plan):
        clock = clocked.constraint_clock(plan, pin)
        levels = clocked.side_levels(plan, clock)
        deciding = clocked.deciding_states(plan, pin)
        groups = [[state for state in deciding if state[pin] == level] for level in (1, 0)]
        for i in range(len(slews)):
            columns = list(range(len(slews)))
            for part in (columns[k:k + CONSTRAINT_POINTS] for k in range(0, len(columns), CONSTRAINT_POINTS)):
                searches: list[bisection.Search] = []
                earlier = None
                for j in part:
                    start = len(searches)
                    point_searches(job, pin, groups, i, j, searches, earlier)
                    earlier = (start, start + 1)

                # input charge at the fastest slew
                charges = ()
                if i == 0 and part[0] == 0:
                    state = tuple(sorted({**groups[0][0], **levels}.items()))
                    charges = tuple(bisection.ChargeRun(f"charge_{edge}", state, edge, slews[0])
                                    for edge in ("rise", "fall"))
                label = f"{pin}-{clock} constraints {i} {'-'.join(str(j) for j in part)}"
                deck = bisection.ConstraintDeck(plan.name, job.corner, label, job.netlist, job.models, job.ports,
                                                job.inputs, job.outputs, clock, pin, companion, load,
                                                tuple(searches), charges, ramped=clocked.ramped_clock(plan, clock),
                                                split=bool(clocked.ramped_clock(plan, clock)))
                found.append((deck, deck.expected()))
    return found


def constraint_tables(job: Task, results: list[tuple[bisection.ConstraintDeck, dict]]
                      ) -> tuple[list[ConstraintFigures], dict[str, dict[str, float]], int]:
    """Setup and hold tables of every data pin, the data pins' input charges and the transients run.

    Each entry is the slowest bound over the states searched at that point; a companion pin takes the pair's
    opposite edge.
    """
    worst: dict[tuple[str, str, str], dict[tuple[int, int], float]] = {}
    states: dict[str, set[str]] = {}
    charges: dict[str, dict[str, float]] = {}
    total = 0
    for deck, runs in results:
        total += bisection.check_totals(deck, runs)
        for search in deck.searches:
            value = bisection.bound(deck, search, runs[search.key])
            states.setdefault(deck.pin, set()).add(logic.when(search.state))
            if value is None:
                continue
            i, j = (int(part) for part in search.key.split("_")[2:4])
            entry = worst.setdefault((deck.pin, search.kind, search.edge), {})
            entry[(i, j)] = max(value, entry.get((i, j), value))
        for run in deck.charges:
            for name, value in bisection.charge(deck, run, runs[run.key]).items():
                edge = run.edge if name == deck.pin else ("fall" if run.edge == "rise" else "rise")
                pin = charges.setdefault(name, {})
                pin[edge] = max(value, pin.get(edge, value))

    slews = job.constraint_slews
    points = [(i, j) for i in range(len(slews)) for j in range(len(slews))]

    # an open split setup takes the bound of the pair's other edge at the same point
    for (pin, kind, edge), entry in worst.items():
        other = worst.get((pin, kind, "fall" if edge == "rise" else "rise"), {})
        for point, value in entry.items():
            if value == bisection.OPEN:
                if other.get(point, bisection.OPEN) == bisection.OPEN:
                    raise GiselError(f"{job.plan.name}: the {kind} of {pin} passed at every trial on both edges "
                                     f"at grid point {point}, so it has no bound")
                entry[point] = other[point]

    def table(pin: str, kind: str, edge: str) -> ConstraintTable:
        entry = worst.get((pin, kind, edge), {})
        missing = [point for point in points if point not in entry]
        if missing:
            raise GiselError(f"{job.plan.name}: the {kind} of {pin} {edge} lacks grid points {missing}")
        return ConstraintTable(slews, slews, tuple(tuple(entry[(i, j)] for j in range(len(slews)))
                                                   for i in range(len(slews))))

    found = []
    for pin, companion in clocked.pairs(job.plan):
        clock = clocked.constraint_clock(job.plan, pin)
        searched = tuple(sorted(states.get(pin, ())))
        for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
            rise, fall = table(pin, kind, "rise"), table(pin, kind, "fall")
            found.append(ConstraintFigures(pin, clock, timing_type, searched, rise, fall))
            found.append(ConstraintFigures(companion, clock, timing_type, searched, fall, rise))
    return found, charges, total


@dataclass(frozen=True)
class Edge:
    """Figures of one input edge of one transient; an edge after which the output holds has no delay or slew."""

    input_edge: str
    output_edge: str
    delay_ns: float | None
    slew_ns: float | None
    energy_pj: float
    charge_fc: float


def edges(deck: decks.Deck, transient: decks.Transient, run: dict[str, float]) -> list[Edge]:
    """Turn one transient's raw figures into delays, slews, internal energies and input charges."""
    vdd = deck.corner.vdd
    found = []
    current_before = sum(run[f"i{supply.lower()}start"] for supply in decks.POWER)
    target = None
    for index, (input_edge, output_edge) in enumerate(deck.edges):
        level = run[f"vout{index}"]
        if output_edge == decks.HOLD:
            if target is None:
                raise GiselError(f"{deck.cell} {deck.label}: the output holds after the first edge, so it has no "
                                 "level to hold")
        else:
            target = vdd if output_edge == "rise" else 0.0
        if abs(level - target) > SETTLED * vdd:
            raise GiselError(f"{deck.cell} {deck.label} run {transient.key}: {deck.pin} is at {level:.3f} V at the "
                             f"end of the {input_edge} window, not settled at {target:g} V")
        current_after = sum(run[f"i{supply.lower()}{index}"] for supply in decks.POWER)
        charge = sum(run[f"q{supply.lower()}{index}"] for supply in decks.POWER)
        supplied = -vdd * charge
        leakage = -vdd * (current_before + current_after) / 2 * transient.window_ns * 1e-9
        load = transient.load_ff * 1e-15 * vdd * vdd if output_edge == "rise" else 0.0
        timed = output_edge != decks.HOLD
        found.append(Edge(input_edge, output_edge, run[f"delay{index}"] * 1e9 if timed else None,
                          run[f"slew{index}"] * 1e9 if timed else None, (supplied - leakage - load) * 1e12,
                          run[f"qin{index}"] * 1e15))
        current_before = current_after
    return found


def largest(i: int, j: int, edge: Edge) -> list[tuple[str, float]]:
    """The figures of one edge at grid point (i, j) whose tables and charges take the largest over the swept states.

    Delay, slew and internal energy come from an edge after which the output switches, and the input charge, signed
    to be positive, from every edge at (0, 0).
    """
    found = []
    if edge.output_edge != decks.HOLD:
        found += [(f"{figure}_{edge.output_edge}", value) for figure, value in
                  (("delay", edge.delay_ns), ("slew", edge.slew_ns), ("energy", edge.energy_pj))]
    if (i, j) == (0, 0):
        found.append((f"charge_{edge.input_edge}", -edge.charge_fc if edge.input_edge == "rise" else edge.charge_fc))
    return found


def slowest(values: dict[int, float]) -> int:
    """The side state with the greatest value of one figure; of equal values, the first state."""
    if not values:
        raise GiselError("no side state to compare")
    return max(sorted(values), key=lambda index: values[index])


def keep_states(arc: logic.Arc, probe: list[tuple[decks.Deck, dict]]) -> list[int]:
    """The side states that give the greatest delay or output slew of either output edge at any probe point.

    Each delay and transition entry is the largest over the swept states, so a state that is slowest in transition
    at a probe point is swept even where another state is slower in delay.
    """
    values: dict[tuple[int, int, str], dict[int, float]] = {}
    probed = set()
    for deck, runs in probe:
        for transient in deck.transients:
            i, j, index = (int(part) for part in transient.key.split("_"))
            probed.add(index)
            for edge in edges(deck, transient, runs[transient.key]):
                for name, value in largest(i, j, edge):
                    if name.split("_")[0] in KEPT_FIGURES:
                        values.setdefault((i, j, name), {})[index] = value
    if not values:
        raise GiselError(f"{arc_label(arc)}: no probe run to compare side states by")

    # every state must give every figure that another state gives at the same point
    for (i, j, name), by_state in values.items():
        if set(by_state) != probed:
            absent = ", ".join(logic.when(arc.states[index]) for index in sorted(probed - set(by_state)))
            raise GiselError(f"{arc_label(arc)}: {name} at grid point ({i}, {j}) is missing in {absent}")
    return sorted({slowest(by_state) for by_state in values.values()})


def tables(job: Task, arc: logic.Arc, sweep: list[tuple[decks.Deck, dict]]) -> tuple[ArcFigures, dict]:
    """Tables of an arc, each entry the largest over the swept states, and the input charges at (0, 0).

    An arc from the enable has falling tables only, and its falling edge, after which the output holds, gives
    only the pin's charge.
    """
    worst: dict[str, dict[tuple[int, int], float]] = {}
    kept = set()
    for deck, runs in sweep:
        for transient in deck.transients:
            i, j, index = (int(part) for part in transient.key.split("_"))
            kept.add(index)
            for edge in edges(deck, transient, runs[transient.key]):
                for name, value in largest(i, j, edge):
                    entry = worst.setdefault(name, {})
                    entry[(i, j)] = max(value, entry.get((i, j), value))
    charges = {edge: worst[f"charge_{edge}"][(0, 0)] for edge in ("rise", "fall") if f"charge_{edge}" in worst}

    def table(name: str) -> Table:
        entry = worst.get(name, {})
        missing = [point for point in job.grid.points() if point not in entry]
        if missing:
            raise GiselError(f"{job.plan.name} {arc_label(arc)}: {name} lacks grid points {missing}")
        return Table(job.grid.slews, job.grid.loads,
                     tuple(tuple(entry[(i, j)] for j in range(len(job.grid.loads))) for i in range(len(job.grid.slews))))

    enable = job.plan.clocked is not None and clocked.kind(job.plan, arc.related) == "enable"
    rising = (None, None, None) if enable else (table("delay_rise"), table("slew_rise"), table("energy_rise"))
    figures = ArcFigures(arc.related, arc.pin, arc.sense, tuple(logic.when(arc.states[index]) for index in sorted(kept)),
                         rising[0], table("delay_fall"), rising[1], table("slew_fall"), rising[2], table("energy_fall"),
                         kind=clocked.kind(job.plan, arc.related) if job.plan.clocked else "combinational")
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
            power -= volts * runs[str(index)][decks.current_name(deck, port)]
        nanowatts = power * 1e9
        if nanowatts < -LEAKAGE_RESOLUTION_NW:
            raise GiselError(f"{job.plan.name} leakage state {logic.when(state) or 'only'}: the supplies take up "
                             f"{-nanowatts:.3g} nW")
        found.append((logic.when(state), nanowatts if nanowatts >= LEAKAGE_RESOLUTION_NW else 0.0))
    return tuple(found)


def cell_figures(job: Task, arcs: list[tuple[ArcFigures, dict]], leak: tuple,
                 data_charges: dict[str, dict[str, float]] | None = None,
                 constraints: tuple[ConstraintFigures, ...] = ()) -> CellFigures:
    """Pins, arcs and leakage of a cell; data pins of a clocked cell take their charges from the charge runs."""
    pins = []
    clocks = clocked.clock_pins(job.plan) if job.plan.clocked else []
    for port in job.plan.inputs:
        charges = [charge for figures, charge in arcs if figures.related == port.name]
        if data_charges and port.name in data_charges:
            charges.append(data_charges[port.name])
        if not charges or any(set(charge) != {"rise", "fall"} for charge in charges):
            raise GiselError(f"{job.plan.name}: input {port.name} has no charge of both edges, so it has no "
                             "capacitance yet")
        rise = max(charge["rise"] for charge in charges) / job.corner.vdd
        fall = max(charge["fall"] for charge in charges) / job.corner.vdd
        pins.append(PinFigures(port.name, "input", rise_capacitance=rise, fall_capacitance=fall,
                               max_transition=job.grid.slews[-1], clock=port.name in clocks))
    for port in job.plan.outputs:
        pins.append(PinFigures(port.name, "output", function=job.plan.functions[port.name],
                               max_capacitance=job.grid.loads[-1]))
    supplies = tuple((port.name, PG_TYPES[port.name]) for port in job.plan.ports if port.name in PG_TYPES)
    area = round(job.plan.width * job.plan.height, 4)
    flip_flops = clocked.flip_flops(job.plan) if job.plan.clocked else ()
    return CellFigures(job.plan.name, area, supplies, tuple(pins), tuple(figures for figures, _ in arcs), leak,
                       dont_use=not job.plan.functions, flip_flops=flip_flops, constraints=tuple(constraints))


def characterise(plans: list[CellPlan], corners: list[Corner], extracted: Path, work: Path, workers: int,
                 models: Path, slews: tuple[float, ...] = grids.SLEWS_NS, loads: tuple[float, ...] = grids.LOADS_FF,
                 constraint_slews: tuple[float, ...] = grids.CONSTRAINT_SLEWS_NS) -> list[LibraryFigures]:
    """Characterise every cell at every corner, all decks sharing one pool, with the model includes in `models`."""
    start = time.monotonic()
    names = ", ".join(corner.name for corner in corners)
    includes = {corner.process: include.path(corner.process, models) for corner in corners}
    jobs = [task(plan, corner, extracted, includes[corner.process], slews, loads, constraint_slews)
            for corner in corners for plan in plans]
    for process in includes:
        include.write(process, models)
    print(f"characterise {names}: {len(plans)} cells on {workers} workers, models from "
          f"{', '.join(str(path) for path in includes.values())}", flush=True)

    # leakage, arcs with one side state, side-state probes of the others, and setup and hold searches
    first: list[tuple] = []
    owners: list[tuple[int, str, logic.Arc | None]] = []
    for number, job in enumerate(jobs):
        for arc in job.arcs:
            if len(arc.states) == 1:
                items, kind = arc_decks(job, arc, [0], job.grid.points(), "sweep"), "sweep"
            else:
                items, kind = arc_decks(job, arc, list(range(len(arc.states))), job.grid.probes(), "probe"), "probe"
            first += items
            owners += [(number, kind, arc)] * len(items)
        if job.plan.clocked:
            items = constraint_decks(job)
            first += items
            owners += [(number, "constraint", None)] * len(items)
        first.append(leakage_deck(job))
        owners.append((number, "leakage", None))

    # probes first, so that their sweeps can start early, then the long searches, then the short decks
    order = sorted(range(len(first)), key=lambda index: FIRST_ORDER.index(owners[index][1]))
    first = [first[index] for index in order]
    owners = [owners[index] for index in order]
    print(f"characterise {names}: leakage, sweeps, side-state probes and constraint searches, {len(first)} decks",
          flush=True)

    # sweep the full grid in the kept side states as soon as an arc's probes are in
    waiting = {}
    for number, kind, arc in owners:
        if kind == "probe":
            waiting[(number, arc)] = waiting.get((number, arc), 0) + 1
    probes: dict[tuple[int, logic.Arc], list] = {}
    items = list(first)
    spent = {corner.name: [0.0, 0.0] for corner in corners}

    def follow(index: int, runs: dict, seconds: float) -> list[tuple]:
        number, kind, arc = owners[index]
        corner = spent[jobs[number].corner.name]
        corner[0] += seconds
        corner[1] = time.monotonic() - start
        if kind != "probe":
            return []
        found = probes.setdefault((number, arc), [])
        found.append((items[index][0], runs))
        if len(found) < waiting[(number, arc)]:
            return []
        sweep = arc_decks(jobs[number], arc, keep_states(arc, found), jobs[number].grid.points(), "sweep")
        print(f"characterise {jobs[number].corner.name}: {arc_label(arc)} of {jobs[number].plan.name} over the full "
              f"grid in {len(sweep)} decks", flush=True)
        owners.extend([(number, "sweep", arc)] * len(sweep))
        items.extend(sweep)
        return sweep

    all_runs = pool.run(first, work, workers, follow)

    # sort the runs by cell and kind
    leaks: dict[int, tuple] = {}
    sweeps: dict[tuple[int, logic.Arc], list] = {}
    searched: dict[int, list] = {}
    counts = {corner.name: {"arc transients": 0, "constraint transients": 0, "operating points": 0}
              for corner in corners}
    for (number, kind, arc), (deck, _), runs in zip(owners, items, all_runs):
        count = counts[jobs[number].corner.name]
        if kind == "leakage":
            if jobs[number].plan.clocked:
                check_levels(jobs[number], deck, runs)
            leaks[number] = leakage(jobs[number], deck, runs)
            count["operating points"] += len(deck.states)
        elif kind == "constraint":
            searched.setdefault(number, []).append((deck, runs))
        else:
            if kind == "sweep":
                sweeps.setdefault((number, arc), []).append((deck, runs))
            count["arc transients"] += len(deck.transients)

    # gather tables, capacitances, constraints and leakage
    libraries = {corner.name: LibraryFigures(corner) for corner in corners}
    for number, job in enumerate(jobs):
        arcs = [tables(job, arc, sweeps[(number, arc)]) for arc in job.arcs]
        library = libraries[job.corner.name]
        if job.plan.clocked:
            constraints, data_charges, total = constraint_tables(job, searched[number])
            counts[job.corner.name]["constraint transients"] += total
            library.cells.append(cell_figures(job, arcs, leaks[number], data_charges, tuple(constraints)))
        else:
            library.cells.append(cell_figures(job, arcs, leaks[number]))
    for corner in corners:
        seconds, ended = spent[corner.name]
        print(f"characterise {corner.name}: {seconds:.0f} s of ngspice, last deck done {ended:.0f} s after the start; "
              + ", ".join(f"{count} {kind}" for kind, count in counts[corner.name].items()), flush=True)
    print(f"characterise {names}: done in {time.monotonic() - start:.0f} s", flush=True)
    return [libraries[corner.name] for corner in corners]
