"""Cell plans and the row canvas"""

from dataclasses import dataclass, field
from typing import Callable

import gdsfactory as gf

from gisel import device, logic, tech, template
from gisel.device import box, snap
from gisel.tech import LAYER, GiselError

ROUTING_LAYERS = {"li1": LAYER.LI1, "met1": LAYER.MET1, "met2": LAYER.MET2}
IMPLANT_LAYERS = {"psdm": LAYER.PSDM, "nsdm": LAYER.NSDM}


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str
    layer: str


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str | None
    rect: tuple[int, int, int, int]


@dataclass(frozen=True)
class Clocked:
    """A cell that samples `next_state` at the rising `clock` and holds both outputs high while `clear` is true.

    With an `enable`, the cell samples when `clock` and `enable` are both high, at the later of their rises.
    """

    clock: str
    next_state: str
    clear: str
    outputs: dict[str, str]
    enable: str | None = None


@dataclass
class Canvas:
    """A cell's top component with every routing shape tagged by its net."""

    name: str
    width_nm: int
    component: gf.Component = None
    shapes: list[Shape] = field(default_factory=list)
    pins: dict[str, list[Shape]] = field(default_factory=dict)
    diffusion_nm2: dict[str, int] = field(default_factory=dict)
    keepouts: list[Shape] = field(default_factory=list)

    def __post_init__(self):
        self.component = device.new_component(self.name)

    def box(self, layer, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        box(self.component, layer, x0, y0, x1, y1)
        for name, routing in ROUTING_LAYERS.items():
            if layer == routing:
                self.shapes.append(Shape(name, net, (x0, y0, x1, y1)))

    def keepout(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """Block a routing layer in the LEF where nothing is drawn."""
        if layer not in ROUTING_LAYERS:
            raise GiselError(f"{self.name}: no keepout on {layer}")
        self.keepouts.append(Shape(layer, None, (x0, y0, x1, y1)))

    def place(self, mos: device.Mos, x: int, y: int, nets: dict[str, str]) -> None:
        """Copy a drawn device into the cell at (x, y), tagging its columns with `nets`."""
        for polygon_layer, x0, y0, x1, y1 in mos.rects():
            self.box(polygon_layer, x0 + x, y0 + y, x1 + x, y1 + y)
        for column, area in zip(mos.columns, mos.column_areas()):
            li0, li1 = column.li_y
            net = nets[column.terminal]
            self.box(LAYER.LI1, column.x0 + x, li0 + y, column.x1 + x, li1 + y, net)
            self.diffusion_nm2[net] = self.diffusion_nm2.get(net, 0) + area

    def diffusion_area(self, net: str) -> float:
        """Source and drain diffusion on `net`, in um2."""
        return round(self.diffusion_nm2.get(net, 0) / 1e6, 6)

    def pin(self, port: Port, x0: int, y0: int, x1: int, y1: int) -> None:
        """Mark a pin rectangle and label it at its centre."""
        pin_layer, label_layer = tech.PIN_LAYERS[port.layer]
        box(self.component, pin_layer, x0, y0, x1, y1)
        self.pins.setdefault(port.name, []).append(Shape(port.layer, port.name, (x0, y0, x1, y1)))
        if len(self.pins[port.name]) == 1:
            self.component.add_label(port.name, position=(device.um((x0 + x1) // 2), device.um((y0 + y1) // 2)),
                                     layer=label_layer)


@dataclass
class CellPlan:
    """Everything that every view of one cell is written from."""

    name: str
    family: str
    about: str
    ports: tuple[Port, ...]
    devices: tuple[Device, ...]
    sites: int
    lef_class: str
    functions: dict[str, str]
    draw: Callable[["CellPlan"], Canvas]
    drive: int = 1
    clocked: Clocked | None = None
    legal: str | None = None
    rows: int = 1

    @property
    def width(self) -> float:
        return template.width_of(self.sites)

    @property
    def width_nm(self) -> int:
        return snap(self.width)

    @property
    def height(self) -> float:
        """Height in um: one row, or two for a cell on the double-height site."""
        return template.frame(self.rows).height

    @property
    def inputs(self) -> list[Port]:
        return [port for port in self.ports if port.direction == "input"]

    @property
    def outputs(self) -> list[Port]:
        return [port for port in self.ports if port.direction == "output"]

    @property
    def timed_outputs(self) -> list[str]:
        """Outputs whose function reads an input, so that they have arcs; a tie cell's have none."""
        return [output for output, function in self.functions.items() if logic.Expression(function).pins()]

    def gate_area(self, net: str) -> float:
        """Gate area in um2 of every finger whose gate is on `net`."""
        return round(sum(device.w * device.l * device.fingers for device in self.devices if device.gate == net), 6)

    def port(self, name: str) -> Port:
        for port in self.ports:
            if port.name == name:
                return port
        raise GiselError(f"{self.name} has no port {name}")

    def layout(self) -> Canvas:
        tech.activate()
        canvas = self.draw(self)
        missing = [port.name for port in self.ports if port.name not in canvas.pins]
        if missing:
            raise GiselError(f"{self.name}: no pin drawn for {', '.join(missing)}")
        return canvas


# supply ports shared by the cells
VGND = Port("VGND", "inout", "ground", "met1")
VPWR = Port("VPWR", "inout", "power", "met1")
VNB = Port("VNB", "inout", "ground", "pwell")
VPB = Port("VPB", "inout", "power", "nwell")


def draw_row(canvas: Canvas, plan: CellPlan, tap: bool = False) -> None:
    """Draw the template's wells, thick oxide, implants, rails and boundary across a cell of one or two rows."""
    frame = template.frame(plan.rows)
    if tap and plan.rows != 1:
        raise GiselError(f"{plan.name}: the template has no tap strips for a cell of {plan.rows} rows")
    width = canvas.width_nm
    overhang = snap(template.WELL_OVERHANG_X)
    height = snap(frame.height)

    # wells and thick oxide
    box(canvas.component, LAYER.NWELL, -overhang, snap(frame.nwell[0]), width + overhang, snap(frame.nwell[1]))
    box(canvas.component, LAYER.HVI, -overhang, snap(frame.hvi[0]), width + overhang, snap(frame.hvi[1]))
    for low, high in frame.hvntm:
        box(canvas.component, LAYER.HVNTM, 0, snap(low), width, snap(high))

    # implants, with psdm raised around the p-tap and nsdm around the n-tap of a tap cell
    implants = list(frame.implants)
    if tap:
        implants = [("psdm", template.TAP_PSDM_Y), ("nsdm", (template.TAP_PSDM_Y[1], template.NSDM_Y[1])),
                    ("psdm", (template.PSDM_TOP_Y[0], template.TAP_NSDM_Y[0])), ("nsdm", template.TAP_NSDM_Y),
                    ("psdm", (template.TAP_NSDM_Y[1], template.PSDM_TOP_Y[1]))]
    for layer, (low, high) in implants:
        box(canvas.component, IMPLANT_LAYERS[layer], 0, snap(low), width, snap(high))

    # rails on li1 and met1, stitched at every site centre
    li_half = snap(template.LI1_RAIL_WIDTH) // 2
    met_half = snap(template.MET1_RAIL_WIDTH) // 2
    contact_half = tech.rule("ct.1") // 2
    for net, rail_y in frame.rails:
        y = snap(rail_y)
        canvas.box(LAYER.LI1, 0, y - li_half, width, y + li_half, net)
        canvas.box(LAYER.MET1, 0, y - met_half, width, y + met_half, net)
        for site in range(plan.sites):
            x = snap(template.site_x(site))
            box(canvas.component, LAYER.MCON, x - contact_half, y - contact_half, x + contact_half,
                y + contact_half)
        port = VGND if net == "VGND" else VPWR
        canvas.pin(port, 0, y - met_half, width, y + met_half)

        # label a second rail of one net too, because the row above joins the two and extraction must see both
        if len(canvas.pins[port.name]) > 1:
            canvas.component.add_label(port.name, position=(device.um(width // 2), device.um(y)),
                                       layer=tech.PIN_LAYERS[port.layer][1])

    box(canvas.component, LAYER.PR_BOUNDARY, 0, 0, width, height)


def draw_well_pins(canvas: Canvas, rows: int = 1) -> None:
    """Label the substrate VNB on the bottom rail and the n-well VPB on the first VPWR rail, as tapless cells need."""
    rails = template.frame(rows).rails
    half = tech.rule("ct.1") // 2
    x = snap(template.site_x(0))
    ground = snap(next(y for net, y in rails if net == "VGND"))
    canvas.pin(VNB, x - half, ground - half, x + half, ground + half)
    power = snap(next(y for net, y in rails if net == "VPWR"))
    canvas.pin(VPB, x - half, power - half, x + half, power + half)
