"""States and arcs of clocked cells"""

import functools
import itertools

from gisel import logic
from gisel.cells.plan import CellPlan
from gisel.figures import FlipFlop
from gisel.tech import GiselError
from gisel.views import liberty

State = tuple[tuple[str, int], ...]

# largest weight tried when the next state is matched to a comparison of weighted sums
MAX_WEIGHT = 4

# the clock rises (one output falls) and then falls (that output is precharged)
EDGES = (("rise", "fall"), ("fall", "rise"))

# the enable rises (one output falls) and then falls, while the output holds until the clock falls
ENABLE_EDGES = (("rise", "fall"), ("fall", "hold"))
VARIABLES = ("IQ", "IQN")


def clock_pins(plan: CellPlan) -> list[str]:
    """The clock, and the enable if the cell has one."""
    return liberty.plan_clocks(plan)


def data_pins(plan: CellPlan) -> list[str]:
    return [port.name for port in plan.inputs if port.name not in clock_pins(plan)]


def clocked_on(plan: CellPlan) -> str:
    """The condition whose rise samples the next state."""
    return " & ".join(clock_pins(plan))


def other_clock(plan: CellPlan, related: str) -> str | None:
    """The clock pin that is held high while `related` switches, or None for a cell with one clock pin."""
    others = [pin for pin in clock_pins(plan) if pin != related]
    return others[0] if others else None


def side_levels(plan: CellPlan, related: str) -> dict[str, int]:
    """The levels of the other clock pins while `related` samples: high, so that its rise samples."""
    other = other_clock(plan, related)
    return {other: 1} if other else {}


def constraint_clock(plan: CellPlan, pin: str) -> str:
    """The clock pin against which a data pin's setup and hold are taken."""
    return liberty.constraint_clock(plan, pin)


def ramped_clock(plan: CellPlan, related: str) -> str:
    """The clock pin that ramps up before `related` switches, or an empty name.

    The enable switches with the clock high, which the clock reaches by a ramp from a precharged operating point,
    because with the clock high from the start the latch would hold whichever side the solver happens to settle.
    """
    return plan.clocked.clock if related == plan.clocked.enable else ""


def edges(plan: CellPlan, related: str) -> tuple[tuple[str, str], ...]:
    return ENABLE_EDGES if related == plan.clocked.enable else EDGES


def kind(plan: CellPlan, related: str) -> str:
    """The kind of an arc's figures: from the clock with its precharge, or from the enable alone."""
    return "enable" if related == plan.clocked.enable else "clocked"


def check(plan: CellPlan) -> None:
    """Refuse a clocked plan whose clocks, outputs or expressions do not fit its ports."""
    clocked = plan.clocked
    inputs = [port.name for port in plan.inputs]
    if clocked.clock not in inputs:
        raise GiselError(f"{plan.name}: the clock {clocked.clock} is no input")
    if clocked.enable is not None and (clocked.enable not in inputs or clocked.enable == clocked.clock):
        raise GiselError(f"{plan.name}: the enable {clocked.enable} is no input apart from the clock")
    if clocked.enable:
        timed = liberty.ENABLE_TIMED.get(plan.family)
        if not timed:
            raise GiselError(f"{plan.name}: family {plan.family} names no data pins that are timed against the "
                             f"enable {clocked.enable}")
        stray = set(timed) - set(data_pins(plan))
        if stray:
            raise GiselError(f"{plan.name}: {', '.join(sorted(stray))} are timed against the enable but are no "
                             "data pins")
    outputs = {port.name for port in plan.outputs}
    if set(clocked.outputs) != outputs or sorted(clocked.outputs.values()) != sorted(VARIABLES):
        raise GiselError(f"{plan.name}: the clocked outputs {clocked.outputs} must map every output to one of "
                         f"{', '.join(VARIABLES)}")
    if plan.functions != clocked.outputs:
        raise GiselError(f"{plan.name}: the functions {plan.functions} differ from the clocked outputs "
                         f"{clocked.outputs}")
    if logic.Expression(clocked.clear).pins() != [clocked.clock]:
        raise GiselError(f"{plan.name}: the clear condition '{clocked.clear}' must name the clock alone")
    for text, what in ((clocked.next_state, "next state"), (plan.legal or "1", "legal condition")):
        unknown = set(logic.Expression(text).pins()) - set(data_pins(plan))
        if unknown:
            raise GiselError(f"{plan.name}: the {what} names {', '.join(sorted(unknown))}, which are no data pins")

    # a pair switches together, so both of its pins take the enable
    if clocked.enable:
        states = legal_states(plan)
        timed = liberty.ENABLE_TIMED[plan.family]
        for pin in timed:
            partners = [other for other in data_pins(plan)
                        if other != pin and all(state[other] != state[pin] for state in states)]
            if any(partner not in timed for partner in partners):
                raise GiselError(f"{plan.name}: {pin} is timed against the enable but its complement "
                                 f"{', '.join(partners)} is not")


def legal_states(plan: CellPlan) -> list[dict[str, int]]:
    """Every state of the data pins that the plan's legal condition allows, in binary order."""
    found = [dict(state) for state in allowed(plan.legal or "1", tuple(data_pins(plan)))]
    if not found:
        raise GiselError(f"{plan.name}: no state of the data pins is legal")
    return found


# The searches of a grid point look up each state's index, so the states of one condition are found once; they are
# kept as tuples, and each call above returns fresh dicts.
@functools.cache
def allowed(legal: str, pins: tuple[str, ...]) -> tuple[State, ...]:
    expression = logic.Expression(legal)
    return tuple(tuple(state.items()) for state in logic.states(list(pins)) if expression(state))


def pairs(plan: CellPlan) -> list[tuple[str, str]]:
    """Each pin of the next state with its complement, the pin that is its opposite in every legal state."""
    states = legal_states(plan)
    pins = data_pins(plan)
    found = []
    for pin in logic.Expression(plan.clocked.next_state).pins():
        partners = [other for other in pins if other != pin and all(state[other] != state[pin] for state in states)]
        if len(partners) != 1:
            raise GiselError(f"{plan.name}: {pin} has {len(partners)} complement pins, not one")
        found.append((pin, partners[0]))
    paired = {pin for pair in found for pin in pair}
    if paired != set(pins):
        raise GiselError(f"{plan.name}: data pins {', '.join(sorted(set(pins) - paired))} belong to no pair")
    return sorted(found, key=lambda pair: pins.index(pair[0]))


def weights(plan: CellPlan) -> dict[str, int]:
    """The smallest whole weights with which the next state is 1 exactly when the true pins outweigh their complements."""
    function = logic.Expression(plan.clocked.next_state)
    pins = function.pins()
    states = logic.states(pins)
    truth = [function(state) for state in states]
    candidates = sorted(itertools.product(range(1, MAX_WEIGHT + 1), repeat=len(pins)), key=sum)
    for candidate in candidates:
        total = sum(candidate)
        sums = [sum(weight * state[pin] for weight, pin in zip(candidate, pins)) for state in states]
        if all(2 * value != total for value in sums) and all((2 * value > total) == bool(level)
                                                            for value, level in zip(sums, truth)):
            return dict(zip(pins, candidate))
    raise GiselError(f"{plan.name}: the next state '{plan.clocked.next_state}' is no comparison of weighted sums "
                     f"with weights up to {MAX_WEIGHT}")


def margin(weights: dict[str, int], state: dict[str, int]) -> int:
    """The difference between the true side's weighted sum and the complement side's, in units of the least weight."""
    true = sum(weight * state[pin] for pin, weight in weights.items())
    return abs(2 * true - sum(weights.values()))


def decides(plan: CellPlan, pin: str, state: dict[str, int]) -> bool:
    """Whether flipping `pin` with its complement changes the next state."""
    function = logic.Expression(plan.clocked.next_state)
    flipped = {**state, pin: 1 - state[pin]}
    return function(state) != function(flipped)


def one_lsb_states(plan: CellPlan) -> list[dict[str, int]]:
    """The legal states decided by the smallest margin."""
    found = weights(plan)
    states = legal_states(plan)
    least = min(margin(found, state) for state in states)
    return [state for state in states if margin(found, state) == least]


def deciding_states(plan: CellPlan, pin: str) -> list[dict[str, int]]:
    """The one-LSB states in which `pin` decides."""
    return [state for state in one_lsb_states(plan) if decides(plan, pin, state)]


def falling_output(plan: CellPlan, state: dict[str, int]) -> str:
    """The output that falls when the clock rises in `state`."""
    level = logic.Expression(plan.clocked.next_state)(state)
    variable = "IQN" if level else "IQ"
    return next(output for output, name in plan.clocked.outputs.items() if name == variable)


def arcs(plan: CellPlan) -> list[logic.Arc]:
    """Each clock pin to each output, in every legal state in which that output falls as the pin rises, with the
    other clock pin high."""
    check(plan)
    states = legal_states(plan)
    found = []
    for related in clock_pins(plan):
        levels = side_levels(plan, related)
        for port in plan.outputs:
            falling = tuple(tuple(sorted({**state, **levels}.items())) for state in states
                            if falling_output(plan, state) == port.name)
            if not falling:
                raise GiselError(f"{plan.name}: {port.name} falls in no legal state")
            found.append(logic.Arc(related, port.name, "negative_unate", falling))
    return found


def state_key(plan: CellPlan, state: dict[str, int]) -> int:
    """The index of a state among the legal states, from its data pins."""
    return legal_states(plan).index({pin: state[pin] for pin in data_pins(plan)})


def flip_flops(plan: CellPlan) -> tuple[FlipFlop, ...]:
    """One ff group per output, clocked on the clock and the enable, each preset to 1 while the clock is low.

    A single ff group with clear and preset both active holds the same behaviour, but sign-off's checks could not
    follow its state, so each output gets a preset flop of its own, the second one taking the complement.
    """
    found = []
    for variable in VARIABLES:
        next_state = plan.clocked.next_state if variable == VARIABLES[0] else f"!({plan.clocked.next_state})"
        found.append(FlipFlop((variable, f"{variable}_B"), clocked_on(plan), next_state, plan.clocked.clear))
    return tuple(found)
