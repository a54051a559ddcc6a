"""ngspice decks of the characteriser"""

import re
from dataclasses import dataclass
from pathlib import Path

from gisel import grid as grids
from gisel.corners import Corner
from gisel.tech import GiselError

MAX_TRANSIENTS = 150
START_NS = 0.2
TAIL_NS = 0.1
RESULTS = "results.txt"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
POWER = ("VPWR", "VPB")

# output settling after the input ramp: a base time and a share per fF of load per unit of drive
SETTLE_NS = 3.0
SETTLE_NS_PER_FF = 0.1

# a clocked cell's clock rises to its level at this slew in leakage states and before a search against the enable
CLOCK_SLEW_NS = 1.0

# A clock pin held high while the enable switches settles this long before the first edge. Before an arc from the
# enable it rises at the fastest slew of the delay grid. The rise lifts the precharged nodes above the supply
# through the gate overlap of the precharge pfets, by less the slower the edge, so a slower clock edge makes the
# enable's delays slightly later.
HELD_CLOCK_SLEW_NS = grids.SLEWS_NS[0]
HELD_SETTLE_NS = 0.5

# an input edge after which the output holds its level
HOLD = "hold"

# a clocked cell's state with the clock high is reached by a transient through the rising clock, whose currents
# are read at the end and compared with an earlier time
CLOCKED_LEAKAGE_NS = 20.0
CLOCKED_LEAKAGE_CHECK_NS = 15.0


@dataclass(frozen=True)
class Step:
    """Step control of every transient: print step and largest step in ps, and the solver's tolerances."""

    tstep_ps: float
    tmax_ps: float
    trtol: float
    chgtol: float

    def options(self) -> str:
        return f".option method=gear reltol=1e-4 trtol={number(self.trtol)} chgtol={number(self.chgtol)}"

    def tran(self, stop: str) -> str:
        return f"tran {number(self.tstep_ps)}p {stop} 0 {number(self.tmax_ps)}p"


# The default charge tolerance of 10 fC exceeds the charge of most nodes of a cell, so the solver takes long
# steps through output edges; at 0.1 fC and trtol=1 a 50 ps largest step keeps every figure of the step
# control tests within its bound of the reference, ngspice's own tolerances at a 1 ps largest step.
STEP = Step(5, 50, 1, 1e-16)
REFERENCE = Step(1, 1, 7, 1e-14)


@dataclass(frozen=True)
class Transient:
    """One transient: the related pin rises, then falls, in a given side state, from `lead_ns` after the start."""

    key: str
    state: tuple[tuple[str, int], ...]
    slew_ns: float
    load_ff: float
    window_ns: float
    lead_ns: float = 0.0

    @property
    def edges_ns(self) -> tuple[float, float]:
        return START_NS + self.lead_ns, START_NS + self.lead_ns + self.window_ns

    @property
    def stop_ns(self) -> float:
        return START_NS + self.lead_ns + 2 * self.window_ns + TAIL_NS


@dataclass(frozen=True)
class Deck:
    """One ngspice deck: a cell at a corner, with transients of one arc or the leakage states."""

    cell: str
    corner: Corner
    label: str
    netlist: Path
    models: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    related: str = ""
    pin: str = ""
    edges: tuple[tuple[str, str], ...] = ()
    transients: tuple[Transient, ...] = ()
    states: tuple[tuple[tuple[str, int], ...], ...] = ()
    equal_loads: bool = False
    watch: tuple[str, ...] = ()
    clock: str = ""
    step: Step = STEP

    def __post_init__(self):
        if len(self.transients) > MAX_TRANSIENTS:
            raise GiselError(f"{self.cell} {self.label}: {len(self.transients)} transients in one deck, "
                             f"more than {MAX_TRANSIENTS}")

    @property
    def folder(self) -> str:
        return folder(self.corner, self.cell, self.label)

    def render(self) -> str:
        return text(self)

    def summary(self, runs: dict) -> str:
        if self.transients:
            return f"{len(self.transients)} transients"
        return f"{len(self.states)} operating points"


def folder(corner: Corner, cell: str, label: str) -> str:
    return f"{corner.name}/{cell}/{re.sub(r'[^A-Za-z0-9_]+', '_', label)}"


def ramp_ns(slew_ns: float) -> float:
    """Full-swing duration of a straight ramp whose 20 to 80 % slew is `slew_ns`."""
    return slew_ns / (grids.SLEW_HIGH - grids.SLEW_LOW)


def window_ns(slew_ns: float, load_ff: float, drive: int) -> float:
    return round(ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_FF * load_ff / drive, 4)


def held_lead_ns(clock_slew_ns: float) -> float:
    """Time from the start to the first edge of a pin that switches while a clock pin, ramped up first at the given
    slew, is high."""
    return round(ramp_ns(clock_slew_ns) + HELD_SETTLE_NS, 4)


def split(transients: list[Transient], limit: int = MAX_TRANSIENTS) -> list[list[Transient]]:
    """Split transients into even parts of at most `limit` each."""
    if not transients:
        return []
    parts = -(-len(transients) // limit)
    size = -(-len(transients) // parts)
    return [transients[k:k + size] for k in range(0, len(transients), size)]


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """Port order of `cell` in an extracted netlist."""
    if not netlist.is_file():
        raise GiselError(f"no extracted netlist {netlist}; run make extract first")
    text = netlist.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise GiselError(f"{netlist} holds no subckt {cell}")
    return tuple(match.group(1).split())


def number(value: float) -> str:
    return f"{value:.6g}"


def opening(deck, parameters: list[str]) -> list[str]:
    """Title, models, corner, parameter lines, the cell and its supplies."""
    corner = deck.corner
    lines = [
        f"* characterise {deck.cell} {deck.label} at {corner.name}",
        f".include {deck.models.resolve()}",
        ".option seed=1",
        f".temp {number(corner.temp)}",
        *parameters,
        f".include {deck.netlist.resolve()}",
        f"xdut {' '.join(port.lower() for port in deck.ports)} {deck.cell}",
    ]

    # supplies
    for port in deck.ports:
        if port in SUPPLIES:
            value = "{vdd}" if SUPPLIES[port] == "vdd" else "0"
            lines.append(f"v{port.lower()} {port.lower()} 0 {value}")
        elif port not in deck.inputs and port not in deck.outputs:
            raise GiselError(f"{deck.cell}: port {port} is neither a supply nor a signal pin")
    return lines


def header(deck: Deck) -> list[str]:
    lines = opening(deck, [f".param vdd={number(deck.corner.vdd)}"])

    # inputs low and loads of 1 fF, which each run alters
    lines += sources(deck.inputs, (deck.related, deck.clock))
    for port in deck.outputs:
        lines.append(f"cload_{port.lower()} {port.lower()} 0 1f")
    lines.append(deck.step.options())

    # the solver's default gmin of 1 pS per node would outweigh the devices' own leakage
    if not deck.transients:
        lines.append(".option gmin=1e-15")
    return lines


def sources(inputs: tuple[str, ...], driven: tuple[str, ...]) -> list[str]:
    """A source at 0 V on every input; those in `driven` are pwl sources, so that runs can give them ramps."""
    lines = []
    for port in inputs:
        name = port.lower()
        lines.append(f"v{name} {name} 0 pwl(0 0 1 0)" if port in driven else f"v{name} {name} 0 0")
    return lines


def seconds(ns: float) -> str:
    return number(ns * 1e-9)


def drive(name: str, points: list[tuple[str, str]]) -> str:
    """Alter the pwl source of `name` to the given times in s and levels in V, as numbers or control variables."""
    return f"alter @v{name.lower()}[pwl] = [ " + " ".join(f"{time} {level}" for time, level in points) + " ]"


def hold(name: str, volts: float) -> str:
    return f"alter @v{name.lower()}[dc] = {number(volts)}"


def set_state(deck: Deck, state: tuple[tuple[str, int], ...], clock_slew_ns: float) -> list[str]:
    """Hold each pin of `state` at its level; a clock ramps to its level from START_NS at the given slew."""
    vdd = deck.corner.vdd
    lines = []
    for name, value in state:
        if name == deck.clock:
            lines.append(drive(name, [("0", "0"), (seconds(START_NS), "0"),
                                      (seconds(START_NS + ramp_ns(clock_slew_ns)), number(value * vdd))]))
        else:
            lines.append(hold(name, value * vdd))
    return lines


def set_transient(deck: Deck, transient: Transient) -> list[str]:
    """Levels of the side pins, the related pin's rise and fall, and the loads of one transient."""
    vdd = number(deck.corner.vdd)
    ramp = ramp_ns(transient.slew_ns)
    rise, fall = transient.edges_ns
    lines = set_state(deck, transient.state, HELD_CLOCK_SLEW_NS)
    lines.append(drive(deck.related, [("0", "0"), (seconds(rise), "0"), (seconds(rise + ramp), vdd),
                                      (seconds(fall), vdd), (seconds(fall + ramp), "0")]))
    for port in deck.outputs:
        if port == deck.pin or deck.equal_loads:
            lines.append(f"alter @cload_{port.lower()}[capacitance] = {number(transient.load_ff * 1e-15)}")
    return lines


def measure_edge(deck: Deck, transient: Transient, edge: int, input_edge: str, output_edge: str,
                 vdd: float) -> list[str]:
    """Measurements of one input edge: delay and output slew unless the output holds, charges and settled levels."""
    related, pin = deck.related.lower(), deck.pin.lower()
    begin = transient.edges_ns[edge]
    end = begin + transient.window_ns
    half = number(grids.DELAY_THRESHOLD * vdd)
    low, high = number(grids.SLEW_LOW * vdd), number(grids.SLEW_HIGH * vdd)
    first, second = (low, high) if output_edge == "rise" else (high, low)
    td = f"td={number(begin)}n"
    lines = []
    if output_edge != HOLD:
        lines += [f"meas tran delay{edge} trig v({related}) val={half} {input_edge}=1 {td} "
                  f"targ v({pin}) val={half} {output_edge}=1 {td}",
                  f"meas tran slew{edge} trig v({pin}) val={first} {output_edge}=1 {td} "
                  f"targ v({pin}) val={second} {output_edge}=1 {td}"]
    lines.append(f"meas tran qin{edge} integ i(v{related}) from={number(begin)}n to={number(end)}n")
    for supply in POWER:
        lines.append(f"meas tran q{supply.lower()}{edge} integ i(v{supply.lower()}) "
                     f"from={number(begin)}n to={number(end)}n")
        lines.append(f"meas tran i{supply.lower()}{edge} find i(v{supply.lower()}) at={number(end)}n")
    lines.append(f"meas tran vout{edge} find v({pin}) at={number(end)}n")
    return lines


def transient_names(edge: int, output_edge: str = "rise") -> list[str]:
    names = ([] if output_edge == HOLD else [f"delay{edge}", f"slew{edge}"]) + [f"qin{edge}", f"vout{edge}"]
    for supply in POWER:
        names += [f"q{supply.lower()}{edge}", f"i{supply.lower()}{edge}"]
    return names


def static_names() -> list[str]:
    return [f"i{supply.lower()}start" for supply in POWER]


def run_names(deck: Deck) -> list[str]:
    """The figures that every run of `deck` prints."""
    if deck.transients:
        return static_names() + [name for edge, (_, output_edge) in enumerate(deck.edges)
                                 for name in transient_names(edge, output_edge)]
    sources = [port for port in deck.ports if port in SUPPLIES or port in deck.inputs]
    if deck.clock:
        return [f"i_{port.lower()}" for port in sources] + [f"v_{port.lower()}" for port in deck.watch]
    return [f"i(v{port.lower()})" for port in sources] + [f"v({port.lower()})" for port in deck.watch]


def current_name(deck: Deck, port: str) -> str:
    return f"i_{port.lower()}" if deck.clock else f"i(v{port.lower()})"


def level_name(deck: Deck, port: str) -> str:
    return f"v_{port.lower()}" if deck.clock else f"v({port.lower()})"


def clocked_state_lines(deck: Deck, state: tuple[tuple[str, int], ...]) -> list[str]:
    """An operating point of a clocked cell: with the clock low, the solver's own; with the clock high, the end of a
    transient through the rising clock, because the latch holds whichever side the solver happens to settle."""
    sources = [port for port in deck.ports if port in SUPPLIES or port in deck.inputs]
    if not dict(state)[deck.clock]:
        lines = ["op"]
        lines += [f"let i_{port.lower()} = i(v{port.lower()})" for port in sources]
        return lines + [f"let v_{port.lower()} = v({port.lower()})" for port in deck.watch]
    end, check = number(CLOCKED_LEAKAGE_NS), number(CLOCKED_LEAKAGE_CHECK_NS)
    lines = [deck.step.tran(f"{number(CLOCKED_LEAKAGE_NS + TAIL_NS)}n")]
    lines += [f"meas tran i_{port.lower()} find i(v{port.lower()}) at={end}n" for port in sources]
    lines += [f"meas tran v_{port.lower()} find v({port.lower()}) at={end}n" for port in deck.watch]
    lines += [f"meas tran early_{port.lower()} find i(v{port.lower()}) at={check}n" for port in POWER]
    return lines


def settled_names() -> list[str]:
    return [f"early_{port.lower()}" for port in POWER]


def control(deck: Deck) -> list[str]:
    vdd = deck.corner.vdd
    lines = [".control", "set num_threads=1", f"echo deck {deck.cell} {deck.label} > {RESULTS}"]
    if deck.transients:
        for transient in deck.transients:
            lines += set_transient(deck, transient)
            lines.append(deck.step.tran(f"{number(transient.stop_ns)}n"))
            for supply in POWER:
                lines.append(f"meas tran i{supply.lower()}start find i(v{supply.lower()}) "
                             f"at={number(transient.edges_ns[0])}n")
            for edge, (input_edge, output_edge) in enumerate(deck.edges):
                lines += measure_edge(deck, transient, edge, input_edge, output_edge, vdd)
            lines += [f"echo run {transient.key} >> {RESULTS}", f"print {' '.join(run_names(deck))} >> {RESULTS}",
                      "destroy all"]
    elif deck.clock:
        for index, state in enumerate(deck.states):
            lines += set_state(deck, state, CLOCK_SLEW_NS)
            lines += clocked_state_lines(deck, state)
            names = run_names(deck) + (settled_names() if dict(state)[deck.clock] else [])
            lines += [f"echo run {index} >> {RESULTS}", f"print {' '.join(names)} >> {RESULTS}", "destroy all"]
    else:
        for index, state in enumerate(deck.states):
            lines += set_state(deck, state, CLOCK_SLEW_NS)
            lines += ["op", f"echo run {index} >> {RESULTS}", f"print {' '.join(run_names(deck))} >> {RESULTS}",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def text(deck: Deck) -> str:
    return "\n".join(header(deck) + control(deck)) + "\n"
