"""Thick-oxide MOS generator"""

from dataclasses import dataclass, field

import gdsfactory as gf

from gisel import tech
from gisel.tech import LAYER, GiselError, rule

L_MIN = 0.50
W_MIN = 0.42


def snap(value_um: float) -> int:
    """Return `value_um` in nm, rounded to the 5 nm grid."""
    grid = tech.GRID_NM
    return int(round(value_um * 1000 / grid)) * grid


def um(value_nm: int) -> float:
    return round(value_nm / 1000, 3)


def new_component(name: str) -> gf.Component:
    """Return an empty component named `name`, replacing any earlier one of that name."""
    old = gf.kcl.layout_cell(name)
    if old is not None:
        gf.kcl.delete_cell(old.cell_index())
    return gf.Component(name)


def box(component: gf.Component, layer, x0: int, y0: int, x1: int, y1: int) -> None:
    """Add a rectangle given in nm."""
    if x1 <= x0 or y1 <= y0:
        raise GiselError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1}) nm")
    for value in (x0, y0, x1, y1):
        if value % tech.GRID_NM:
            raise GiselError(f"off-grid rectangle on {layer}: {value} nm")
    component.add_polygon([(um(x0), um(y0)), (um(x1), um(y0)), (um(x1), um(y1)), (um(x0), um(y1))],
                          layer=layer)


def end_extension() -> int:
    """Diffusion from a gate edge to the end of a strip, room for a contact column."""
    return max(rule("licon.5a") + rule("licon.1") + rule("licon.11"), rule("poly.7"))


def contact_count(span_nm: int, enclosure_nm: int) -> int:
    """Licons that fit in a column of `span_nm` with `enclosure_nm` at both ends."""
    width = rule("licon.1")
    pitch = width + rule("licon.2")
    return max(0, (span_nm - 2 * enclosure_nm + rule("licon.2")) // pitch)


def contact_offsets(span_nm: int, count: int) -> list[int]:
    """Bottom edges of `count` licons centred in a column of `span_nm`."""
    width = rule("licon.1")
    pitch = width + rule("licon.2")
    stack = count * width + (count - 1) * rule("licon.2")
    start = (span_nm - stack) // 2
    start -= start % tech.GRID_NM
    return [start + index * pitch for index in range(count)]


@dataclass
class Column:
    """A source or drain column of contacts."""

    terminal: str
    x0: int
    x1: int
    contacts: list[tuple[int, int]] = field(default_factory=list)

    @property
    def li_y(self) -> tuple[int, int]:
        return self.contacts[0][0] - rule("li.5"), self.contacts[-1][1] + rule("li.5")

    @property
    def centre(self) -> int:
        return (self.x0 + self.x1) // 2


@dataclass
class Mos:
    """A drawn multi-finger device, in nm, with its diffusion's lower-left corner at the origin."""

    model: str
    w_nm: int
    l_nm: int
    fingers: int
    columns: list[Column]
    gates: list[tuple[int, int]]
    width_nm: int

    @property
    def name(self) -> str:
        return f"{self.model.split('__')[1]}_w{self.w_nm}_l{self.l_nm}_nf{self.fingers}"

    def rects(self) -> list[tuple]:
        """Diffusion, gates and contacts as (layer, x0, y0, x1, y1) in nm; li1 is left to the cell."""
        endcap = rule("poly.8")
        rects = [(LAYER.DIFF, 0, 0, self.width_nm, self.w_nm)]
        rects += [(LAYER.POLY, x0, -endcap, x1, self.w_nm + endcap) for x0, x1 in self.gates]
        for column in self.columns:
            rects += [(LAYER.LICON1, column.x0, y0, column.x1, y1) for y0, y1 in column.contacts]
        return rects

    def component(self) -> gf.Component:
        """The device alone, with li1 over each column."""
        component = new_component(self.name)
        for rect in self.rects():
            box(component, *rect)
        for column in self.columns:
            box(component, LAYER.LI1, column.x0, column.li_y[0], column.x1, column.li_y[1])
        return component

    @property
    def w(self) -> float:
        return um(self.w_nm)

    @property
    def l(self) -> float:
        return um(self.l_nm)

    @property
    def contacts(self) -> int:
        return sum(len(column.contacts) for column in self.columns)

    def column_areas(self) -> list[int]:
        """Diffusion area in nm2 of each column, from the gate or diffusion edge on its left to the next on its right."""
        edges = [0] + [edge for gate in self.gates for edge in gate] + [self.width_nm]
        return [(right - left) * self.w_nm for left, right in zip(edges[::2], edges[1::2])]


def check(model: str, w: float, l: float, fingers: int) -> tuple[int, int]:
    """Refuse a device that the kit's thick-oxide models or rules do not allow."""
    if model not in tech.MODELS:
        raise GiselError(f"unknown device '{model}': gisel draws only {', '.join(tech.MODELS)}")
    if not isinstance(fingers, int) or fingers < 1:
        raise GiselError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    w_nm, l_nm = snap(w), snap(l)
    if l_nm < snap(L_MIN):
        raise GiselError(f"L = {l} um is below the thick-oxide minimum of {L_MIN} um (poly.13)")
    if w_nm < snap(W_MIN):
        raise GiselError(f"W = {w} um is below the minimum of {W_MIN} um (difftap.2)")
    return w_nm, l_nm


def mos(model: str, w: float, l: float, fingers: int = 1) -> Mos:
    """Draw `fingers` gates of W x L on one diffusion, sources and drains alternating from a source."""
    w_nm, l_nm = check(model, w, l, fingers)
    to_gate = rule("licon.11")
    width = rule("licon.1")
    end = end_extension()
    inner = 2 * to_gate + width

    # place gates and columns
    gates = []
    columns = []
    x = end
    for index in range(fingers):
        gates.append((x, x + l_nm))
        x += l_nm + inner
    diffusion_width = 2 * end + fingers * l_nm + (fingers - 1) * inner
    count = contact_count(w_nm, rule("licon.5c"))
    if count < 1:
        raise GiselError(f"W = {um(w_nm)} um holds no contact")
    offsets = contact_offsets(w_nm, count)
    for index in range(fingers + 1):
        x0 = end - to_gate - width if index == 0 else gates[index - 1][1] + to_gate
        terminal = "S" if index % 2 == 0 else "D"
        columns.append(Column(terminal, x0, x0 + width, [(y, y + width) for y in offsets]))
    return Mos(model, w_nm, l_nm, fingers, columns, gates, diffusion_width)
