"""Characterisation grid"""

from dataclasses import dataclass

from gisel.tech import GiselError

# input slew in ns and load in fF per unit of drive
SLEWS_NS = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOADS_FF = (1.0, 3.0, 8.0, 20.0, 40.0, 80.0)
SLEW_RANGE_NS = (SLEWS_NS[0], SLEWS_NS[-1])
LOAD_RANGE_FF = (LOADS_FF[0], LOADS_FF[-1])

# thresholds as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# the stated point of Verilog delays and datasheets: index 2 of both axes
STATED = (2, 2)

# setup and hold: CLK slew by data slew in ns, both ends of the slew index included, and their stated point
CONSTRAINT_SLEWS_NS = (0.05, 0.5, 2.0)
CONSTRAINT_STATED = (1, 1)


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]
    loads: tuple[float, ...]

    def points(self) -> list[tuple[int, int]]:
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    def probes(self) -> list[tuple[int, int]]:
        """The four corner points and the centre point, where side states are compared."""
        last_i, last_j = len(self.slews) - 1, len(self.loads) - 1
        centre = (last_i // 2, last_j // 2)
        return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), centre]


def check_axis(values: tuple[float, ...], low: float, high: float, what: str, unit: str) -> None:
    if len(values) < 2:
        raise GiselError(f"the {what} index needs at least two points")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GiselError(f"the {what} index must rise: {values}")
    # compare in a rounded form so that a product such as 3 x 0.05 is not refused
    if round(values[0], 9) < round(low, 9) or round(values[-1], 9) > round(high, 9):
        raise GiselError(f"the {what} index {values} leaves {low:g} to {high:g} {unit}")


def constraint_slews(slews: tuple[float, ...] = CONSTRAINT_SLEWS_NS) -> tuple[float, ...]:
    """Slews of the setup and hold tables, which must reach both ends of the slew index."""
    check_axis(slews, *SLEW_RANGE_NS, "constraint slew", "ns")
    if round(slews[0], 9) != round(SLEW_RANGE_NS[0], 9) or round(slews[-1], 9) != round(SLEW_RANGE_NS[-1], 9):
        raise GiselError(f"the constraint slew index {slews} must start at {SLEW_RANGE_NS[0]:g} ns and end at "
                         f"{SLEW_RANGE_NS[1]:g} ns, the ends of the slew index")
    return tuple(slews)


def grid(drive: int, slews: tuple[float, ...] = SLEWS_NS, loads: tuple[float, ...] = LOADS_FF) -> Grid:
    """The grid of one cell: slews in ns, loads in fF scaled by the drive."""
    if drive < 1:
        raise GiselError(f"drive {drive} is not a whole positive number")
    check_axis(slews, *SLEW_RANGE_NS, "input slew", "ns")
    check_axis(loads, *LOAD_RANGE_FF, "load", "fF per unit of drive")
    return Grid(tuple(slews), tuple(load * drive for load in loads))
