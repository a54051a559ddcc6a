"""Input weights of a differential stage"""

from dataclasses import dataclass

from gisel.cells.plan import Device
from gisel.logic import Expression, states
from gisel.tech import NFET, GiselError

TAIL = "T"
TRUE_NODE = "XP"
COMPLEMENT_NODE = "XN"


@dataclass(frozen=True)
class Weights:
    """Unit fingers of each input on each side, and the one unit size that they all share."""

    true: dict[str, int]
    complement: dict[str, int]
    w: float
    l: float


@dataclass(frozen=True)
class Decision:
    state: dict[str, int]
    margin: int
    expected: int
    verdict: str


def weights(devices: tuple[Device, ...], inputs: list[str], tail: str = TAIL, true_node: str = TRUE_NODE,
            complement_node: str = COMPLEMENT_NODE) -> Weights:
    """Count the unit fingers that each input gates between the tail and each side's inner node."""
    sides = {true_node: {}, complement_node: {}}
    units = [device for device in devices if device.gate in inputs]
    if not units:
        raise GiselError(f"no device is gated by any of {', '.join(inputs)}")

    # count units from the tail to each side
    for device in units:
        ends = {device.drain, device.source}
        inner = ends - {tail}
        if device.model != NFET:
            raise GiselError(f"unit {device.name} is a {device.model}, not an nfet")
        if tail not in ends or len(inner) != 1 or not inner <= sides.keys():
            raise GiselError(f"unit {device.name} (gate {device.gate}) lies between {device.drain} and "
                             f"{device.source}, not between {tail} and {true_node} or {complement_node}")
        side = sides[inner.pop()]
        side[device.gate] = side.get(device.gate, 0) + device.fingers

    # compare unit sizes to the nm
    first = units[0]
    for device in units:
        if (round(device.w, 3), round(device.l, 3)) != (round(first.w, 3), round(first.l, 3)):
            raise GiselError(f"unit {device.name} is W {device.w:g} L {device.l:g} um, but unit {first.name} is "
                             f"W {first.w:g} L {first.l:g} um")

    for node, side in sides.items():
        if not side:
            raise GiselError(f"no unit lies between {tail} and {node}")
    return Weights(sides[true_node], sides[complement_node], first.w, first.l)


def margin(found: Weights, state: dict[str, int]) -> int:
    """Units that conduct on the true side less those on the complement side."""
    true = sum(count * state[gate] for gate, count in found.true.items())
    complement = sum(count * state[gate] for gate, count in found.complement.items())
    return true - complement


def verdict(units: int, expected: int) -> str:
    """A stronger true side decides 1, a stronger complement side 0, and equal sides tie."""
    if units == 0:
        return "tie"
    return "right" if (units > 0) == bool(expected) else "wrong"


def decisions(devices: tuple[Device, ...], function: str, legal: str, **nodes) -> list[Decision]:
    """Margin and verdict of every state that `legal` allows, against the stage's `function`."""
    allowed = Expression(legal)
    pins = allowed.pins()
    wanted = Expression(function)
    unknown = set(wanted.pins()) - set(pins)
    if unknown:
        raise GiselError(f"function '{function}' names {', '.join(sorted(unknown))}, which '{legal}' does not")
    found = weights(devices, pins, **nodes)

    # judge each legal state
    result = []
    for state in states(pins):
        if not allowed(state):
            continue
        units = margin(found, state)
        expected = wanted(state)
        result.append(Decision(state, units, expected, verdict(units, expected)))
    if not result:
        raise GiselError(f"'{legal}' allows no state")
    return result
