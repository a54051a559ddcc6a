"""Setup and hold searches of clocked cells"""

import math
from dataclasses import dataclass
from pathlib import Path

from gisel.characterise import deck as decks
from gisel.corners import Corner
from gisel.tech import GiselError

State = tuple[tuple[str, int], ...]
KINDS = {"setup": -1, "hold": 1}

# a trial passes when the deciding output lies within this share of the supply from ground and the other output
# never left this share of the supply
PASS_SHARE = 0.1

# time after the clock ramp by which the decision must be made
SETTLE_NS = 1.0
TAIL_NS = 0.05

# the bracket closes at a tenth of the bound, between these limits
RESOLUTION_PS = 5.0
FINEST_PS = 0.5
RELATIVE_RESOLUTION = 0.1

# a search without a guess starts at 0 ps and widens by this step, doubling, but not past the span
FIRST_STEP_PS = 50.0
MAX_TRIALS = 24
SPAN_PS = 10000.0

# charge runs: the data edge lies this long before the clock ramp, or after it
CHARGE_GAP_NS = 1.0
CHARGE_TAIL_NS = 0.5

# status of a finished search as the control script prints it
CLOSED, NO_BRACKET, OUT_OF_TRANSIENTS, FAILED_MEASURE, NOT_SLOWER, ALL_PASSED = 1, 2, 3, 4, 5, 6
REASONS = {
    0: "never started",
    NO_BRACKET: f"found no bracket within {MAX_TRIALS} trials and {SPAN_PS / 1000:g} ns of the clock edge",
    ALL_PASSED: f"passed at every trial out to {SPAN_PS / 1000:g} ns of the clock edge",
    OUT_OF_TRANSIENTS: f"stopped when its deck reached {decks.MAX_TRANSIENTS} transients",
    FAILED_MEASURE: "had a trial whose measure failed",
}
SEARCH_NAMES = ("s_hi", "s_lo", "s_trials", "s_status")
CHARGE_NAMES = ("q_pin", "q_companion")
TOTALS = "totals"

# The bound of a split setup that passed at every trial: the stage decided right from the tied pair, by its own
# offset, which mismatch can reverse, so the table takes the bound of the pair's other edge there.
OPEN = -math.inf


def tolerance(bound_ps: float) -> float:
    """Width at which a bracket is closed: a tenth of the bound, at most 5 ps and at least 0.5 ps."""
    return min(RESOLUTION_PS, max(FINEST_PS, RELATIVE_RESOLUTION * abs(bound_ps)))


def ramp_ns(slew_ns: float) -> float:
    return decks.ramp_ns(slew_ns)


@dataclass(frozen=True)
class Search:
    """One setup or hold search: the captured state, the edge of the constrained pin and the first guess.

    `guess` is a number of ps or the result of an earlier search of the deck, as its index and a sign. The search
    widens from the guess by `step_ps`, doubling, or by the tolerance at the guess when `step_ps` is None. With
    `below`, a first trial that passes ends the search: the state is then no slower than the guess, the slowest
    bound of its kind so far, and cannot raise the table entry.
    """

    key: str
    kind: str
    state: State
    edge: str
    right: str
    other: str
    clock_slew_ns: float
    data_slew_ns: float
    guess: float | tuple[int, int] = 0.0
    step_ps: float | None = FIRST_STEP_PS
    below: bool = False

    def __post_init__(self):
        if self.kind not in KINDS:
            raise GiselError(f"search {self.key}: kind {self.kind} is not setup or hold")
        if self.edge not in ("rise", "fall"):
            raise GiselError(f"search {self.key}: edge {self.edge} is not rise or fall")

    @property
    def side(self) -> int:
        """-1 when the data edge comes before the clock edge by the searched time, 1 when after."""
        return KINDS[self.kind]

    def levels(self, pin: str) -> tuple[int, int]:
        """The constrained pin's level before and after its edge."""
        captured = dict(self.state)[pin]
        after = 1 if self.edge == "rise" else 0
        if self.kind == "setup" and after != captured:
            raise GiselError(f"search {self.key}: a setup edge must end at the captured level of {pin}")
        if self.kind == "hold" and after == captured:
            raise GiselError(f"search {self.key}: a hold edge must leave the captured level of {pin}")
        return 1 - after, after


@dataclass(frozen=True)
class ChargeRun:
    """One edge of the constrained pin pair while the clock is low, for the pins' input charge.

    A pair switches together, so one of its pins falls, which a precharged stage allows only while the clock is
    low; the data pins' capacitance is therefore taken there.
    """

    key: str
    state: State
    edge: str
    slew_ns: float


@dataclass(frozen=True)
class ConstraintDeck:
    """Searches of one pin pair against a clock pin, run by the control script until each bracket closes.

    With `ramped`, that clock pin of the state rises from a precharged start before each search's window and is
    held low in the charge runs. With `split`, a setup search starts from both pins of the pair high, as a stage's
    carry pair rests after precharge, and only the pin that must end low falls at the data edge.
    """

    cell: str
    corner: Corner
    label: str
    netlist: Path
    models: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clock: str
    pin: str
    companion: str
    load_ff: float
    searches: tuple[Search, ...]
    charges: tuple[ChargeRun, ...] = ()
    limit: int = decks.MAX_TRANSIENTS
    step: decks.Step = decks.STEP
    ramped: str = ""
    split: bool = False

    def __post_init__(self):
        if self.limit > decks.MAX_TRANSIENTS:
            raise GiselError(f"{self.cell} {self.label}: a limit of {self.limit} transients is more than "
                             f"{decks.MAX_TRANSIENTS}")
        if len(self.searches) + len(self.charges) > self.limit:
            raise GiselError(f"{self.cell} {self.label}: {len(self.searches)} searches and {len(self.charges)} "
                             f"charge runs cannot fit in {self.limit} transients")
        keys = [search.key for search in self.searches] + [run.key for run in self.charges]
        if len(set(keys)) != len(keys) or TOTALS in keys:
            raise GiselError(f"{self.cell} {self.label}: run keys repeat")
        for index, search in enumerate(self.searches):
            if isinstance(search.guess, tuple) and not 0 <= search.guess[0] < index:
                raise GiselError(f"search {search.key} starts from search {search.guess[0]}, which does not "
                                 "come before it")
            if search.below and not isinstance(search.guess, tuple):
                raise GiselError(f"search {search.key} may stop at its guess, so it must start from an earlier "
                                 "search")
            search.levels(self.pin)
            if self.ramped and dict(search.state).get(self.ramped) != 1:
                raise GiselError(f"search {search.key} does not hold {self.ramped} high, which rises before it")

    @property
    def origin_ns(self) -> float:
        """The earliest time of a search's edges."""
        return decks.START_NS + (decks.held_lead_ns(decks.CLOCK_SLEW_NS) if self.ramped else 0.0)

    @property
    def folder(self) -> str:
        return decks.folder(self.corner, self.cell, self.label)

    def render(self) -> str:
        return text(self)

    def summary(self, runs: dict) -> str:
        total = runs.get(TOTALS, {}).get("total", 0)
        return f"{len(self.searches)} searches in {total:.0f} transients"

    def expected(self) -> dict[str, list[str]]:
        found = {search.key: list(SEARCH_NAMES) for search in self.searches}
        found.update({run.key: list(CHARGE_NAMES) for run in self.charges})
        found[TOTALS] = ["total"]
        return found


def number(value: float) -> str:
    return decks.number(value)


def header(deck: ConstraintDeck) -> list[str]:
    """The cell with the clock, the pin pair and every other data pin low, which each run alters."""
    lines = decks.opening(deck, [f".param vdd={number(deck.corner.vdd)}"])
    lines += decks.sources(deck.inputs, (deck.clock, deck.pin, deck.companion, deck.ramped))

    # equal loads on both outputs
    for port in deck.outputs:
        lines.append(f"cload_{port.lower()} {port.lower()} 0 {number(deck.load_ff)}f")
    lines.append(deck.step.options())
    return lines


def set_levels(deck: ConstraintDeck, state: State, ramp: bool = True) -> list[str]:
    """Hold every pin of the state but the pair at its level; the ramped clock pin rises to its level from the start,
    or stays low without `ramp`."""
    lines = [decks.hold(name, value * deck.corner.vdd) for name, value in state
             if name not in (deck.pin, deck.companion, deck.ramped)]
    if deck.ramped:
        level = number(dict(state)[deck.ramped] * deck.corner.vdd if ramp else 0)
        end = decks.START_NS + ramp_ns(decks.CLOCK_SLEW_NS)
        lines.append(decks.drive(deck.ramped, [("0", "0"), (decks.seconds(decks.START_NS), "0"),
                                               (decks.seconds(end), level)]))
    return lines


def edge_lines(deck: ConstraintDeck, times: tuple[str, str, str, str], before: int, after: int,
               split: bool = False) -> list[str]:
    """The clock ramp between the first two times and the pin pair's edge between the last two, in s, each a number
    or a control variable. With `split`, both pins start high and only the one that ends low moves."""
    vdd = deck.corner.vdd
    clock_start, clock_end, data_start, data_end = times
    lines = [decks.drive(deck.clock, [("0", "0"), (clock_start, "0"), (clock_end, number(vdd))])]
    starts = (1, 1) if split else (before, 1 - before)
    for name, first, last in ((deck.pin, starts[0], after), (deck.companion, starts[1], 1 - after)):
        lines.append(decks.drive(name, [("0", number(first * vdd)), (data_start, number(first * vdd)),
                                        (data_end, number(last * vdd))]))
    return lines


def charge_lines(deck: ConstraintDeck, run: ChargeRun) -> list[str]:
    """A data edge that ends well before the clock ramp starts, integrating the charge of both pins."""
    ramp = ramp_ns(run.slew_ns)
    before, after = (0, 1) if run.edge == "rise" else (1, 0)
    clock = decks.START_NS + 2 * ramp + CHARGE_GAP_NS
    begin = decks.START_NS + ramp / 2
    end = begin + ramp + CHARGE_TAIL_NS
    times = (decks.seconds(clock - ramp / 2), decks.seconds(clock + ramp / 2), decks.seconds(begin),
             decks.seconds(begin + ramp))
    lines = [f"* charge run {run.key}"]
    lines += set_levels(deck, run.state, ramp=False)
    lines += edge_lines(deck, times, before, after)
    lines += [deck.step.tran(f"{number(end + TAIL_NS)}n"),
              f"meas tran q_pin integ i(v{deck.pin.lower()}) from={number(begin)}n to={number(end)}n",
              f"meas tran q_companion integ i(v{deck.companion.lower()}) from={number(begin)}n to={number(end)}n",
              f"echo run {run.key} >> {decks.RESULTS}", f"print {' '.join(CHARGE_NAMES)} >> {decks.RESULTS}",
              "destroy all", "let total = total + 1"]
    return lines


def guess_text(search: Search) -> str:
    if isinstance(search.guess, tuple):
        index, sign = search.guess
        return f"{'-' if sign < 0 else ''}r{index}"
    return number(search.guess)


def clamp_lines(name: str, pad: str) -> list[str]:
    """Bound `name` to the resolution limits."""
    return [f"{pad}if {name} > {number(RESOLUTION_PS)}", f"{pad}  let {name} = {number(RESOLUTION_PS)}", f"{pad}end",
            f"{pad}if {name} < {number(FINEST_PS)}", f"{pad}  let {name} = {number(FINEST_PS)}", f"{pad}end"]


def search_lines(deck: ConstraintDeck, index: int, search: Search, vdd: float) -> list[str]:
    """The control script of one search: widen from the guess until a trial passes and one fails, then bisect.

    A trial passes at s_trial ps when the right output has fallen and the other stayed high; passing trials
    lie above the bound, so s_hi is the least passing time found and s_lo the greatest failing one.
    """
    before, after = search.levels(deck.pin)
    rampc, rampd = ramp_ns(search.clock_slew_ns), ramp_ns(search.data_slew_ns)
    low, high = number(PASS_SHARE * vdd), number((1 - PASS_SHARE) * vdd)
    lines = [f"* search {search.key}: {search.kind} of {deck.pin} {search.edge}"]
    lines += set_levels(deck, search.state)
    lines += ["setplot const", f"let s_trial = {guess_text(search)}"]
    if search.step_ps is None:
        lines.append(f"let s_step = {number(RELATIVE_RESOLUTION)} * abs(s_trial)")
        lines += clamp_lines("s_step", "")
    else:
        lines.append(f"let s_step = {number(search.step_ps)}")
    lines += ["let s_lo = 0", "let s_hi = 0", "let s_haslo = 0", "let s_hashi = 0", "let s_trials = 0",
              "let s_status = 0",
              "while s_status = 0",
              f"  if total >= {deck.limit}",
              f"    let s_status = {OUT_OF_TRANSIENTS}",
              "    break",
              "  end",
              f"  if s_trials >= {MAX_TRIALS}",
              f"    let s_status = {NO_BRACKET}",
              "    break",
              "  end",

              # start the clock ramp late enough that the data edge begins after the origin
              f"  let s_lead = {number(rampd / 2)} {'+' if search.side < 0 else '-'} s_trial / 1000",
              f"  if s_lead < {number(rampc / 2)}",
              f"    let s_lead = {number(rampc / 2)}",
              "  end",
              f"  let s_clock = {number(deck.origin_ns)} + s_lead",
              f"  let s_measure = (s_clock + {number(rampc / 2 + SETTLE_NS)}) * 1e-9",
              f"  let s_stop = s_measure + {number(TAIL_NS)}e-9",
              f"  let s_cross = s_clock {'-' if search.side < 0 else '+'} s_trial / 1000",
              f"  let s_clock_start = (s_clock - {number(rampc / 2)}) * 1e-9",
              f"  let s_clock_end = (s_clock + {number(rampc / 2)}) * 1e-9",
              f"  let s_data_start = (s_cross - {number(rampd / 2)}) * 1e-9",
              f"  let s_data_end = (s_cross + {number(rampd / 2)}) * 1e-9",
              *("  " + line for line in edge_lines(deck, ("$&s_clock_start", "$&s_clock_end", "$&s_data_start",
                                                          "$&s_data_end"), before, after,
                                                   split=deck.split and search.kind == "setup")),
              "  " + deck.step.tran("$&s_stop"),

              # judge the trial
              "  let v_right = -1000",
              "  let v_other = -1000",
              f"  meas tran v_right find v({search.right.lower()}) at=$&s_measure",
              f"  meas tran v_other min v({search.other.lower()}) from=0 to=$&s_measure",
              "  set verdict = 0",
              f"  if (v_right < {low}) & (v_other > {high})",
              "    set verdict = 1",
              "  end",
              "  if (v_right < -999) | (v_other < -999)",
              "    set verdict = 2",
              "  end",
              "  destroy all",
              "  let total = total + 1",
              "  let s_trials = s_trials + 1",
              "  if $verdict = 2",
              f"    let s_status = {FAILED_MEASURE}",
              "    break",
              "  end",
              "  if $verdict = 1",
              "    let s_hi = s_trial",
              "    let s_hashi = 1",
              "  else",
              "    let s_lo = s_trial",
              "    let s_haslo = 1",
              "  end"]
    if search.below:
        lines += ["  if s_hashi & (s_trials = 1)",
                  "    let s_lo = s_trial",
                  f"    let s_status = {NOT_SLOWER}",
                  "    break",
                  "  end"]
    lines += [

              # bisect a closed bracket, else widen it
              "  if s_hashi & s_haslo",
              f"    let s_tolerance = {number(RELATIVE_RESOLUTION)} * abs(s_hi)",
              *clamp_lines("s_tolerance", "    "),
              "    if s_hi - s_lo <= s_tolerance",
              f"      let s_status = {CLOSED}",
              "    else",
              "      let s_trial = (s_lo + s_hi) / 2",
              "    end",
              "  else",
              "    if s_hashi",
              "      let s_trial = s_hi - s_step",
              "    else",
              "      let s_trial = s_lo + s_step",
              "    end",
              "    let s_step = s_step * 2",
              f"    if abs(s_trial) > {number(SPAN_PS)}",
              "      if s_hashi",
              f"        let s_status = {ALL_PASSED}",
              "      else",
              f"        let s_status = {NO_BRACKET}",
              "      end",
              "    end",
              "  end",
              "end",
              f"let r{index} = s_hi",
              f"echo run {search.key} >> {decks.RESULTS}",
              f"print {' '.join(SEARCH_NAMES)} >> {decks.RESULTS}"]
    return lines


def control(deck: ConstraintDeck) -> list[str]:
    lines = [".control", "set num_threads=1", f"echo deck {deck.cell} {deck.label} > {decks.RESULTS}",
             "setplot const", "let total = 0"]
    for run in deck.charges:
        lines += charge_lines(deck, run)
    for index, search in enumerate(deck.searches):
        lines += search_lines(deck, index, search, deck.corner.vdd)
    lines += [f"echo run {TOTALS} >> {decks.RESULTS}", f"print total >> {decks.RESULTS}", "quit", ".endc", ".end"]
    return lines


def text(deck: ConstraintDeck) -> str:
    return "\n".join(header(deck) + control(deck)) + "\n"


def bound(deck: ConstraintDeck, search: Search, run: dict[str, float]) -> float | None:
    """The constraint in ns of one finished search: the least passing time plus one tolerance, None for a state
    that passed at its guess and so is no slower than an earlier one, or OPEN for a split setup that passed at
    every trial out to the span.

    The tolerance covers the solver's time step, which moved the bound by up to 5 ps against a 1 ps step on slow
    data edges in probes of the stage, and keeps the bound well inside the 30 % by which a shorter time must fail.
    """
    where = f"{deck.cell} {deck.label} search {search.key}"
    status = round(run["s_status"])
    if status == NOT_SLOWER and search.below and round(run["s_trials"]) == 1:
        return None
    if status == ALL_PASSED and deck.split and search.kind == "setup":
        if not (run["s_hi"] <= -SPAN_PS / 2 and 1 <= run["s_trials"] <= MAX_TRIALS):
            raise GiselError(f"{where}: passed at every trial, but its last pass at {run['s_hi']:g} ps in "
                             f"{run['s_trials']:g} trials does not reach the far half of the span")
        return OPEN
    if status != CLOSED:
        raise GiselError(f"{where} {REASONS.get(status, f'ended with status {status}')}; see its ngspice.log")
    high, low = run["s_hi"], run["s_lo"]
    if not low < high:
        raise GiselError(f"{where}: its failing time {low} ps is not below its passing time {high} ps")
    width = tolerance(high)

    # the results file holds seven significant digits
    if high - low > width + 1e-5 * (abs(high) + abs(low)):
        raise GiselError(f"{where}: its bracket of {high - low:.3g} ps is wider than {width:.3g} ps")
    if not 1 <= run["s_trials"] <= MAX_TRIALS:
        raise GiselError(f"{where}: {run['s_trials']:g} trials is outside 1 to {MAX_TRIALS}")
    return (high + width) / 1000


def check_totals(deck: ConstraintDeck, runs: dict[str, dict[str, float]]) -> int:
    """The transients that the deck ran, which must equal its charge runs and trials and stay within its limit."""
    total = round(runs[TOTALS]["total"])
    counted = len(deck.charges) + sum(round(runs[search.key]["s_trials"]) for search in deck.searches)
    if total != counted or total > deck.limit:
        raise GiselError(f"{deck.cell} {deck.label}: ran {total} transients, counted {counted}, limit {deck.limit}")
    return total


def charge(deck: ConstraintDeck, run: ChargeRun, figures: dict[str, float]) -> dict[str, float]:
    """Input charge in fC of the pin and its companion over one edge, positive for a charged gate."""
    sign = -1 if run.edge == "rise" else 1
    found = {deck.pin: sign * figures["q_pin"] * 1e15, deck.companion: -sign * figures["q_companion"] * 1e15}
    for name, value in found.items():
        if value <= 0:
            raise GiselError(f"{deck.cell} {deck.label} run {run.key}: {name} took {value:.4g} fC over its edge, "
                             "not a positive charge")
    return found
