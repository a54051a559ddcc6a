"""Characterised figures of a cell"""

from dataclasses import dataclass, field

from gisel.characterise.corners import Corner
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
class ArcFigures:
    related: str
    pin: str
    sense: str
    states: tuple[str, ...]
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table
    fall_energy: Table


@dataclass(frozen=True)
class PinFigures:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_capacitance: float = 0.0
    max_transition: float = 0.0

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

    @property
    def cell_leakage(self) -> float:
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclass
class LibraryFigures:
    corner: Corner
    cells: list[CellFigures] = field(default_factory=list)
