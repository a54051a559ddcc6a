"""Carry stage layout"""

from dataclasses import dataclass, field

from gisel import device, tech, template
from gisel.cells.layout import li_column, mcons, track_y, wire
from gisel.cells.plan import Canvas, CellPlan, Device, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

SITES = 53

# the two halves are mirror images about the cell centre, between the cross-coupled nfets
BREAK = 300

# gate contacts between the device rows sit low, so that a pfet gate of another net can end above them
GAP_CONTACT_Y = 1680
GAP_PAD_Y = (1580, 2120)
JOG_Y = (1780, 2120)
PIN_TOP_TRACK = 8
STUB_BOTTOM = 2300

# met1 tracks of the internal nets
TAIL_TRACK = 1
INNER_TRACK = 2
LATCH_TRACKS = {"Q": 4, "QN": 5}
MIDDLE_TRACK = 6
CLOCK_TRACK = 9

# nets of the left (complement) half and their mirror images on the right (true) half
LEFT = {"inner": "XN", "latch": "Q", "other": "QN", "middle": "QB", "out": "CO"}
RIGHT = {"inner": "XP", "latch": "QN", "other": "Q", "middle": "QNB", "out": "CO_N"}


@dataclass
class Half:
    """Shapes of one half in the left half's frame, with nets, drawn at one gate length in um."""

    gate_l: float
    pieces: list[tuple] = field(default_factory=list)
    pins: list[tuple] = field(default_factory=list)
    diffusion: list[tuple[str, int]] = field(default_factory=list)

    def box(self, layer, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        self.pieces.append((layer, x0, y0, x1, y1, net))

    def pin(self, name: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.box(LAYER.LI1, x0, y0, x1, y1, name)
        self.pins.append((name, x0, y0, x1, y1))


@dataclass
class Strip:
    """A drawn diffusion strip: column and gate centres in cell coordinates."""

    mos: device.Mos
    x0: int
    y0: int
    columns: list[int]
    gates: list[int]
    spans: list[tuple[int, int]] = field(default_factory=list)

    @property
    def top(self) -> int:
        return self.y0 + self.mos.w_nm

    def li_span(self, index: int) -> tuple[int, int]:
        if index < len(self.spans):
            return self.spans[index]
        li0, li1 = self.mos.columns[index].li_y
        return self.y0 + li0, self.y0 + li1


def strip(half: Half, model: str, w: float, x0: int, columns: list[str]) -> Strip:
    """Draw a strip whose columns carry `columns`, contacted and covered by li1."""
    fingers = len(columns) - 1
    mos = device.mos(model, w, half.gate_l, fingers)
    y0 = snap(template.NFET_DIFF_Y[0]) if model == tech.NFET else snap(template.PFET_DIFF_Y[0])
    for layer, a, b, c, d in mos.rects():
        half.box(layer, a + x0, b + y0, c + x0, d + y0)
    for column, net, area in zip(mos.columns, columns, mos.column_areas()):
        half.diffusion.append((net, area))
        li0, li1 = column.li_y
        half.box(LAYER.LI1, x0 + column.x0, y0 + li0, x0 + column.x1, y0 + li1, net)
    centres = [x0 + column.centre for column in mos.columns]
    gates = [x0 + (a + b) // 2 for a, b in mos.gates]
    return Strip(mos, x0, y0, centres, gates)


def buffer_strip(half: Half, second_w: float, first_w: float, x0: int, columns: list[str]) -> Strip:
    """The buffer's nfets in one diffusion: the output inverter's fingers, then the first inverter's narrower one.

    The first inverter's gate sits further from the shared column than the finger pitch, so that its poly keeps
    its spacing to the wider diffusion where that diffusion steps down.
    """
    half_contact = rule("licon.1") // 2
    wide = strip(half, tech.NFET, second_w, x0, columns[:-1])
    narrow = device.mos(tech.NFET, first_w, half.gate_l, 1)
    shared = wide.columns[-1]
    step = wide.x0 + wide.mos.width_nm
    gate = step + rule("poly.4") + half_l(half)
    column = gate + (wide.columns[-1] - wide.gates[-1])
    end = column + half_contact + rule("licon.5a")
    y0 = wide.y0

    # narrow diffusion, its gate and its contacts
    half.box(LAYER.DIFF, shared, y0, end, y0 + narrow.w_nm)
    half.box(LAYER.POLY, gate - half_l(half), y0 - rule("poly.8"), gate + half_l(half), wide.top)
    contacts = narrow.columns[-1].contacts
    for c0, c1 in contacts:
        half.box(LAYER.LICON1, column - half_contact, y0 + c0, column + half_contact, y0 + c1)
    li0, li1 = narrow.columns[-1].li_y
    half.box(LAYER.LI1, column - half_contact, y0 + li0, column + half_contact, y0 + li1, columns[-1])
    half.diffusion.append((columns[-1], (end - gate - half_l(half)) * narrow.w_nm))
    spans = [wide.li_span(k) for k in range(len(wide.columns))] + [(y0 + li0, y0 + li1)]
    return Strip(wide.mos, x0, y0, wide.columns + [column], wide.gates + [gate], spans)


def buffer_width(gate_l: float, second_w: float, first_w: float, columns: list[str]) -> int:
    """Width of the buffer's diffusion, from a trial drawing at the origin."""
    trial = Half(gate_l)
    buffer_strip(trial, second_w, first_w, 0, columns)
    return max(x1 for layer, x0, y0, x1, y1, net in trial.pieces if layer == LAYER.DIFF)


def half_l(half: Half) -> int:
    return snap(half.gate_l) // 2


def gate_length(plan: CellPlan) -> float:
    """The one gate length of the plan's devices, which the layout draws."""
    lengths = sorted({d.l for d in plan.devices})
    if len(lengths) != 1:
        found = ", ".join(f"{length:g}" for length in lengths) or "none"
        raise GiselError(f"{plan.name}: the layout draws one gate length, but the devices have {found} um")
    return lengths[0]


def gap_contact(half: Half, x: int, net: str) -> None:
    """Contact a gate between the device rows, with a li1 pad that reaches the two latch tracks."""
    contact = rule("licon.1")
    half.box(LAYER.LICON1, x - contact // 2, GAP_CONTACT_Y, x + contact // 2, GAP_CONTACT_Y + contact)
    npc = rule("licon.15")
    half.box(LAYER.NPC, x - contact // 2 - npc, GAP_CONTACT_Y - npc, x + contact // 2 + npc,
             GAP_CONTACT_Y + contact + npc)
    half.box(LAYER.POLY, x - half_l(half), GAP_CONTACT_Y - rule("licon.8"), x + half_l(half),
             GAP_CONTACT_Y + contact + rule("licon.8"))
    half.box(LAYER.LI1, x - contact // 2, GAP_PAD_Y[0], x + contact // 2, GAP_PAD_Y[1], net)


def nfet_gate_up(half: Half, strip_: Strip, x: int) -> None:
    """Run an nfet gate up to its gap contact."""
    half.box(LAYER.POLY, x - half_l(half), strip_.top, x + half_l(half),
             GAP_CONTACT_Y + rule("licon.1") + rule("licon.8"))


def shared_gate(half: Half, nfet: Strip, pfet: Strip, x: int) -> None:
    """Join an nfet gate and the pfet gate above it through the gap."""
    half.box(LAYER.POLY, x - half_l(half), nfet.top, x + half_l(half), pfet.y0)


def top_contact(half: Half, pfet: Strip, x: int, net: str) -> None:
    """Contact a pfet gate above its diffusion and drop li1 to the clock track."""
    contact = rule("licon.1")
    y = pfet.top + rule("licon.9")
    half.box(LAYER.POLY, x - half_l(half), pfet.top, x + half_l(half), y + contact + rule("licon.8a"))
    half.box(LAYER.LICON1, x - contact // 2, y, x + contact // 2, y + contact)
    npc = rule("licon.15")
    half.box(LAYER.NPC, x - contact // 2 - npc, y - npc, x + contact // 2 + npc, y + contact + npc)
    half.box(LAYER.LI1, x - contact // 2, y - rule("li.5"), x + contact // 2,
             track_y(CLOCK_TRACK) + rule("ct.1") // 2, net)


def poly_bar(half: Half, x0: int, x1: int) -> None:
    """Join two gates of one net in the gap."""
    half.box(LAYER.POLY, x0 - half_l(half), GAP_CONTACT_Y - rule("licon.8"), x1 + half_l(half),
             GAP_CONTACT_Y + rule("licon.1") + rule("licon.8"))


def nearest_grid(x: int, low: int, high: int, taken: list[int]) -> int:
    """The site centre nearest `x` within [low, high] that no other pin holds."""
    pitch = snap(template.SITE_WIDTH)
    first = snap(template.site_x(0))
    candidates = [first + k * pitch for k in range(SITES) if low <= first + k * pitch <= high]
    free = [c for c in candidates if all(abs(c - t) >= pitch for t in taken if t is not None)]
    if not free:
        raise GiselError(f"gisel_carry2_1: no free pin site between {low} and {high} nm")
    return min(free, key=lambda c: (abs(c - x), c))


def side_units(plan: CellPlan, prefix: str) -> list[Device]:
    """Input unit devices of one side, from the latch outward."""
    units = sorted((d for d in plan.devices if d.name.startswith(prefix) and d.name[len(prefix):].isdigit()),
                   key=lambda d: int(d.name[len(prefix):]))
    if not units:
        raise GiselError(f"{plan.name}: no input units {prefix}0 and up")
    return units


def device_named(plan: CellPlan, name: str) -> Device:
    for candidate in plan.devices:
        if candidate.name == name:
            return candidate
    raise GiselError(f"{plan.name}: no device {name}")


def draw_half(plan: CellPlan, gate_l: float, units: list[Device], nets: dict[str, str],
              ports: list[str]) -> Half:
    """One half in the left half's frame: tail and input units, buffer, cross-coupled pair beside the centre."""
    half = Half(gate_l)
    inner, latch, other, middle, out = (nets[key] for key in ("inner", "latch", "other", "middle", "out"))
    tail = device_named(plan, "MTAIL")
    cross = device_named(plan, "MNQ")
    first_n, first_p = device_named(plan, "MNQB"), device_named(plan, "MPQB")
    second_n, second_p = device_named(plan, "MNCO"), device_named(plan, "MPCO")
    precharge, cross_p, inner_p = device_named(plan, "MRQ"), device_named(plan, "MPQ"), device_named(plan, "MRXN")
    tail_fingers = tail.fingers // 2
    if tail.fingers % 4 or cross.fingers != 2 or len(units) % 2 == 0:
        raise GiselError(f"{plan.name}: the layout draws an even tail per half, two cross-coupled fingers "
                         f"and an odd number of input units per side")
    if first_n.w > second_n.w or first_n.fingers != 1 or second_p.fingers != 1 or first_p.fingers != 1:
        raise GiselError(f"{plan.name}: the buffer nfets share one diffusion, the first inverter's no wider")
    if precharge.w != cross_p.w:
        raise GiselError(f"{plan.name}: the latch precharge and cross-coupled pfets share one diffusion")

    # columns of the three nfet strips
    chain_columns = ["T" if k % 2 == 0 else "VGND" for k in range(tail_fingers)] + ["T"]
    chain_columns += [inner if k % 2 == 0 else "T" for k in range(len(units))]
    buffer_columns = ["VGND" if k % 2 == 0 else out for k in range(second_n.fingers + 1)] + [middle]
    cross_columns = [inner, latch, inner]

    # place the strips from the centre outward
    centre = snap(template.width_of(SITES)) // 2
    widths = [device.mos(tech.NFET, cross.w, gate_l, len(cross_columns) - 1).width_nm,
              buffer_width(gate_l, second_n.w, first_n.w, buffer_columns),
              device.mos(tech.NFET, units[0].w, gate_l, len(chain_columns) - 1).width_nm]
    cross_x = centre - BREAK // 2 - widths[0]
    buffer_x = cross_x - BREAK - widths[1]
    chain_x = buffer_x - BREAK - widths[2]
    if chain_x < snap(template.DIFF_KEEPOUT):
        raise GiselError(f"{plan.name}: the strips need {2 * (snap(template.DIFF_KEEPOUT) - chain_x)} nm more "
                         f"than {SITES} sites give")
    chain = strip(half, tech.NFET, units[0].w, chain_x, chain_columns)
    buffer = buffer_strip(half, second_n.w, first_n.w, buffer_x, buffer_columns)
    cross_n = strip(half, tech.NFET, cross.w, cross_x, cross_columns)
    tail_gates = chain.gates[:tail_fingers]
    unit_gates = list(reversed(chain.gates[tail_fingers:]))

    # pfets over the nfets whose gates or columns they share
    first = chain.mos.columns[0].centre
    second_strip = strip(half, tech.PFET, second_p.w, buffer.columns[0] - first, ["VPWR", out])
    pitch = chain.columns[1] - chain.columns[0]
    first_strip = strip(half, tech.PFET, first_p.w, buffer.columns[-1] - pitch - first, ["VPWR", middle])
    latch_p = strip(half, tech.PFET, cross_p.w, cross_n.columns[0] - first, ["VPWR", latch, "VPWR"])
    inner_strip = strip(half, tech.PFET, inner_p.w, chain.columns[tail_fingers] - first, ["VPWR", inner])

    # supplies and the tail node
    li_half_rail = snap(template.LI1_RAIL_WIDTH) // 2
    height = snap(template.ROW_HEIGHT)
    tail_x = []
    for nfet, columns in ((chain, chain_columns), (buffer, buffer_columns)):
        for index, net in enumerate(columns):
            if net == "VGND":
                li_column(half, nfet.columns[index], -li_half_rail, nfet.li_span(index)[1], net)
            elif net == "T":
                li_column(half, nfet.columns[index], track_y(TAIL_TRACK) - rule("ct.1") // 2,
                          nfet.li_span(index)[1], net)
                tail_x.append(nfet.columns[index])
    for pfet in (second_strip, first_strip, latch_p, inner_strip):
        for index in range(0, len(pfet.columns), 2):
            li_column(half, pfet.columns[index], pfet.li_span(index)[0], height + li_half_rail, "VPWR")
    wire(half, "T", TAIL_TRACK, tail_x, reach=centre)

    # inner node with its precharge pfet, and the latch node through the gap
    inner_x = [chain.columns[k] for k, net in enumerate(chain_columns) if net == inner]
    wire(half, inner, INNER_TRACK, inner_x + [cross_n.columns[0], cross_n.columns[2]])
    li_column(half, inner_strip.columns[1], chain.li_span(tail_fingers + 1)[0], inner_strip.li_span(1)[1], inner)
    li_column(half, cross_n.columns[1], cross_n.li_span(1)[0], latch_p.li_span(1)[1], latch)

    # cross-coupled gates: the outer one shared with the cross-coupled pfet, the inner one under the precharge
    shared_gate(half, cross_n, latch_p, cross_n.gates[0])
    nfet_gate_up(half, cross_n, cross_n.gates[1])
    for x in cross_n.gates:
        gap_contact(half, x, other)
    top_contact(half, latch_p, latch_p.gates[1], "CLK")
    top_contact(half, inner_strip, inner_strip.gates[0], "CLK")

    # tail gates joined in the gap, with the clock pin above
    for x in tail_gates:
        nfet_gate_up(half, chain, x)
    poly_bar(half, tail_gates[0], tail_gates[-1])
    gap_contact(half, tail_gates[-1], "CLK")
    clock_x = nearest_grid(tail_gates[-1], 0, inner_strip.columns[0] - 2 * rule("li.1"), [])
    half.pin("CLK", clock_x - rule("li.1") // 2, JOG_Y[0], clock_x + rule("li.1") // 2,
             track_y(CLOCK_TRACK) + rule("ct.1") // 2)
    half.box(LAYER.LI1, min(clock_x, tail_gates[-1]) - rule("li.1") // 2, JOG_Y[0],
             max(clock_x, tail_gates[-1]) + rule("li.1") // 2, JOG_Y[1], "CLK")
    wire(half, "CLK", CLOCK_TRACK, [clock_x, inner_strip.gates[0], latch_p.gates[1]], reach=centre)

    # buffer: output inverter on the middle node, first inverter on the latch node
    output_gates, first_gate = buffer.gates[:-1], buffer.gates[-1]
    shared_gate(half, buffer, second_strip, output_gates[0])
    for x in output_gates[1:]:
        nfet_gate_up(half, buffer, x)
    poly_bar(half, output_gates[0], output_gates[-1])
    gap_contact(half, output_gates[0], middle)
    li_column(half, output_gates[0], GAP_PAD_Y[0], track_y(MIDDLE_TRACK) + rule("ct.1") // 2 + rule("m1.4"), middle)
    shared_gate(half, buffer, first_strip, first_gate)
    gap_contact(half, first_gate, latch)
    li_column(half, buffer.columns[-1], buffer.li_span(len(buffer_columns) - 1)[0], first_strip.li_span(1)[1], middle)
    wire(half, middle, MIDDLE_TRACK, [output_gates[0], buffer.columns[-1]])

    # output pin over the output column, widened onto the pin grid
    x = buffer.columns[1]
    track = nearest_grid(x, x - 2 * rule("li.1"), x + 2 * rule("li.1"), [])
    half.pin(out, min(x, track) - rule("li.1") // 2, buffer.li_span(1)[0], max(x, track) + rule("li.1") // 2,
             track_y(PIN_TOP_TRACK) + rule("ct.1") // 2 + rule("m1.4"))

    inputs(half, chain, units, unit_gates, ports, inner_strip.columns[1] + rule("li.1"),
           second_strip.columns[0] - rule("li.1"))
    return half


def inputs(half: Half, chain: Strip, units: list[Device], gates: list[int], ports: list[str], low: int,
           high: int) -> None:
    """Contact the input units and give every input port one pin in the pfet row."""
    nets = [unit.gate for unit in units]
    for x in gates:
        nfet_gate_up(half, chain, x)

    # pin sites, one per unit from the latch outward, clear of the pfets beside the input region
    sites = []
    margin = rule("li.1") + rule("li.3")
    for x in gates:
        try:
            sites.append(nearest_grid(x, low + margin, high - margin, sites))
        except GiselError:
            sites.append(None)

    # a port's first unit holds its pin; a neighbour of the same net joins it in poly
    home = {}
    for index, net in enumerate(nets):
        if net not in home:
            home[net] = index
    straps = []
    for index, net in enumerate(nets):
        x = gates[index]
        first = home[net]
        if first == index:
            if sites[index] is None:
                raise GiselError(f"gisel_carry2_1: no pin site for {net}")
            gap_contact(half, x, net)
            pin_x = sites[index]
            half.box(LAYER.LI1, min(x, pin_x) - rule("li.1") // 2, JOG_Y[0], max(x, pin_x) + rule("li.1") // 2,
                     JOG_Y[1], net)
            half.pin(net, pin_x - rule("li.1") // 2, JOG_Y[0], pin_x + rule("li.1") // 2,
                     track_y(PIN_TOP_TRACK) + rule("ct.1") // 2 + rule("m1.4"))
        elif all(nets[k] == net for k in range(first, index + 1)):
            poly_bar(half, min(x, gates[first]), max(x, gates[first]))
        else:
            gap_contact(half, x, net)
            straps.append((net, x, gates[first]))

    # ports with no unit keep a pin of their own on a free site
    spare = [sites[k] for k, net in enumerate(nets) if home[net] != k and sites[k] is not None]
    for port in ports:
        if port in home:
            continue
        if not spare:
            raise GiselError(f"gisel_carry2_1: no free pin site for {port}")
        pin_x = spare.pop(0)
        half.pin(port, pin_x - rule("li.1") // 2, STUB_BOTTOM, pin_x + rule("li.1") // 2,
                 track_y(PIN_TOP_TRACK) + rule("ct.1") // 2 + rule("m1.4"))

    # units that are no neighbour of their port's first unit are strapped to it in met1
    used = {track: [] for track in LATCH_TRACKS.values()}
    for net, x, target in straps:
        span = (min(x, target), max(x, target))
        for track, taken in used.items():
            if all(span[1] + 3 * rule("ct.1") < a or b + 3 * rule("ct.1") < span[0] for a, b in taken):
                taken.append(span)
                wire(half, net, track, [x, target])
                break
        else:
            raise GiselError(f"gisel_carry2_1: no track left to strap {net}")


def emit(canvas: Canvas, plan: CellPlan, half: Half, mirror: bool) -> None:
    width = canvas.width_nm
    for layer, x0, y0, x1, y1, net in half.pieces:
        if mirror:
            x0, x1 = width - x1, width - x0
        canvas.box(layer, x0, y0, x1, y1, net)
    for net, area in half.diffusion:
        canvas.diffusion_nm2[net] = canvas.diffusion_nm2.get(net, 0) + area
    for name, x0, y0, x1, y1 in half.pins:
        if mirror:
            x0, x1 = width - x1, width - x0
        canvas.pin(plan.port(name), x0, y0, x1, y1)


def draw(plan: CellPlan) -> Canvas:
    gate_l = gate_length(plan)
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    width = canvas.width_nm
    complement = [port.name for port in plan.inputs if port.name.endswith("_N")]
    true = [port.name for port in plan.inputs if not port.name.endswith("_N") and port.name != "CLK"]
    left = draw_half(plan, gate_l, side_units(plan, "MC"), LEFT, complement)
    right = draw_half(plan, gate_l, side_units(plan, "MT"), RIGHT, true)
    emit(canvas, plan, left, mirror=False)
    emit(canvas, plan, right, mirror=True)

    # cross-coupling: each latch node on the lower gap track in its own half and the upper one in the other
    drops = {("Q", False): [], ("QN", False): [], ("Q", True): [], ("QN", True): []}
    for half, mirror in ((left, False), (right, True)):
        for layer, x0, y0, x1, y1, net in half.pieces:
            if layer == LAYER.LI1 and net in ("Q", "QN") and y0 <= GAP_PAD_Y[0] and y1 >= GAP_PAD_Y[1]:
                x = (x0 + x1) // 2
                drops[(net, mirror)].append(width - x if mirror else x)
    cross_latch(canvas, width // 2, drops)

    # keep routing off and beside the latch wires
    low = min(min(xs) for xs in drops.values()) - snap(template.SITE_WIDTH)
    high = max(max(xs) for xs in drops.values()) + snap(template.SITE_WIDTH)
    canvas.keepout("met1", low, track_y(min(LATCH_TRACKS.values()) - 1) - rule("m1.1"), high,
                   track_y(max(LATCH_TRACKS.values()) + 1) + rule("m1.1"))
    canvas.keepout("met2", low, 0, high, snap(template.ROW_HEIGHT))
    return canvas


def cross_latch(canvas: Canvas, centre: int, drops: dict) -> None:
    """Wire both latch nodes across the centre so that each spends one half on each gap track.

    Q steps up in met1 just left of the centre, and QN bridges over that step in met2, so the two
    wires see the same neighbours except over the short crossing.
    """
    lower, upper = LATCH_TRACKS["Q"], LATCH_TRACKS["QN"]
    half_contact = rule("ct.1") // 2
    along = half_contact + rule("m1.5")
    across = half_contact + rule("m1.4")
    space = rule("m1.2")
    step = (centre - 355, centre - 125)

    # Q: lower track on the left, step, upper track on the right
    left_q, right_q = drops[("Q", False)], drops[("Q", True)]
    canvas.box(LAYER.MET1, min(left_q) - along, track_y(lower) - across, step[1], track_y(lower) + across, "Q")
    canvas.box(LAYER.MET1, step[0], track_y(lower) - across, step[1], track_y(upper) + across, "Q")
    canvas.box(LAYER.MET1, step[0], track_y(upper) - across, max(right_q) + along, track_y(upper) + across, "Q")

    # QN: upper track on the left, bridge in met2 over the step, lower track on the right
    left_qn, right_qn = drops[("QN", False)], drops[("QN", True)]
    via = rule("via.1a")
    pad_x = via // 2 + rule("via.5a")
    pad_y = via // 2 + rule("via.4a")
    up_x = step[0] - space - pad_x
    down_x = step[1] + space + pad_x
    up_y = track_y(lower) + across + space + pad_y
    down_y = track_y(upper) - across - space - pad_y
    canvas.box(LAYER.MET1, min(left_qn) - along, track_y(upper) - across, up_x + pad_x, track_y(upper) + across, "QN")
    canvas.box(LAYER.MET1, up_x - pad_x, up_y - pad_y, up_x + pad_x, up_y + pad_y, "QN")
    canvas.box(LAYER.MET1, down_x - pad_x, down_y - pad_y, down_x + pad_x, down_y + pad_y, "QN")
    canvas.box(LAYER.MET1, down_x - pad_x, track_y(lower) - across, max(right_qn) + along, track_y(lower) + across,
               "QN")
    for x, y in ((up_x, up_y), (down_x, down_y)):
        canvas.box(LAYER.VIA, x - via // 2, y - via // 2, x + via // 2, y + via // 2)
    metal2 = via // 2 + rule("m2.5")
    canvas.box(LAYER.MET2, up_x - metal2, up_y - metal2, down_x + metal2, up_y + metal2, "QN")
    canvas.box(LAYER.MET2, down_x - metal2, down_y - metal2, down_x + metal2, up_y + metal2, "QN")

    # drop to every li1 pad and column of the latch nodes
    for (net, mirror), xs in drops.items():
        mcons(canvas, lower if (net == "Q") != mirror else upper, xs)
