"""Characterised figures of a cell"""

from dataclasses import dataclass, field

from gisel.corners import Corner
from gisel.tech import GiselError


@dataclass(frozen=True)
class Table:
    """A table over input slew (ns) and output load (fF); values[i][j] belongs to slews[i], loads[j]."""

    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise GiselError("a table's values do not fit its indices")

    def at(self, slew: float, load: float) -> float:
        """The entry at a grid point; a point off the grid is refused rather than interpolated."""
        for i, grid_slew in enumerate(self.slews):
            for j, grid_load in enumerate(self.loads):
                if abs(grid_slew - slew) < 1e-9 and abs(grid_load - load) < 1e-9:
                    return self.values[i][j]
        raise GiselError(f"({slew} ns, {load} fF) is not a point of the table")


@dataclass(frozen=True)
class ConstraintTable:
    """A setup or hold table in ns over the clock's slew (ns) and the data pin's slew (ns)."""

    related_slews: tuple[float, ...]
    data_slews: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        if len(self.values) != len(self.related_slews) or any(len(row) != len(self.data_slews)
                                                               for row in self.values):
            raise GiselError("a constraint table's values do not fit its indices")


@dataclass(frozen=True)
class ArcFigures:
    """Tables of one arc. A clocked arc's falling tables belong to the rising clock and its rising tables to the
    precharge at the falling clock; an enable arc has only the falling tables of the rising enable."""

    related: str
    pin: str
    sense: str
    states: tuple[str, ...]
    cell_rise: Table | None
    cell_fall: Table
    rise_transition: Table | None
    fall_transition: Table
    rise_energy: Table | None
    fall_energy: Table
    kind: str = "combinational"

    def __post_init__(self):
        rising = (self.cell_rise, self.rise_transition, self.rise_energy)
        if self.kind == "enable" and any(table is not None for table in rising):
            raise GiselError(f"the enable arc {self.related} to {self.pin} has rising tables, but its output only "
                             "falls")
        if self.kind != "enable" and any(table is None for table in rising):
            raise GiselError(f"the {self.kind} arc {self.related} to {self.pin} lacks a rising table")


@dataclass(frozen=True)
class ConstraintFigures:
    """Setup or hold of a data pin against the rising clock, each entry the slowest of its states."""

    pin: str
    related: str
    timing_type: str
    states: tuple[str, ...]
    rise_constraint: ConstraintTable
    fall_constraint: ConstraintTable


@dataclass(frozen=True)
class FlipFlop:
    """A Liberty ff group that samples when `clocked_on` rises and whose state is preset to 1 while `preset` holds."""

    variables: tuple[str, str]
    clocked_on: str
    next_state: str
    preset: str


@dataclass(frozen=True)
class PinFigures:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_capacitance: float = 0.0
    max_transition: float = 0.0
    clock: bool = False

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass(frozen=True)
class CellFigures:
    name: str
    area: float
    supplies: tuple[tuple[str, str], ...]
    pins: tuple[PinFigures, ...]
    arcs: tuple[ArcFigures, ...]
    leakage: tuple[tuple[str, float], ...]
    dont_use: bool = False
    flip_flops: tuple[FlipFlop, ...] = ()
    constraints: tuple[ConstraintFigures, ...] = ()

    @property
    def cell_leakage(self) -> float:
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclass
class LibraryFigures:
    corner: Corner
    cells: list[CellFigures] = field(default_factory=list)
