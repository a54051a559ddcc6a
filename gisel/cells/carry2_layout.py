"""Carry stage layout"""

from dataclasses import dataclass, field

from gisel import tech, template
from gisel.cells import layout
from gisel.cells.layout import gate_contact, li_column, mcons, track_y, wire
from gisel.cells.plan import Canvas, CellPlan, Device, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

SITES = 54

# the nets of each side: the true side's units discharge XP and so the latch node QN, which drives CO_N
SIDE_NETS = {
    "true": {"key": "T", "inner": "XP", "latch": "QN", "other": "Q", "middle": "QNB", "out": "CO_N"},
    "complement": {"key": "C", "inner": "XN", "latch": "Q", "other": "QN", "middle": "QB", "out": "CO"},
}

# met1 tracks of each row, counted from its VGND rail
TAIL_TRACK = 1
INNER_TRACK = 2
ENABLE_TRACK = 4
CLOCK_TRACK = 6
MIDDLE_TRACK = 5
OUTPUT_TRACK = 2
PIN_TOP_TRACK = 8
STRAP_TRACK = 3
PRECHARGE_TRACK = 9

# the latch node joins its nfet columns on one track and its pfet and the first inverter on another; the
# cross-coupled gates take the other latch node on two gap tracks
LATCH_LOW_TRACK = 3
LATCH_TRACK = 7
OTHER_TRACKS = (4, 5)

# gate contacts between the device rows, and the li1 pads that reach the two gap tracks
GAP_CONTACT_Y = 1680
GAP_PAD_Y = (1580, 2120)
JOG_Y = (1780, 2120)

# gates joined under the nfet row, clear of the rail's keepout and of the diffusion
BOTTOM_BAR_Y = (300, 500)

# where the latch wires change rows: each leaves its own row at one end of the crossing and lands on the other
# row's cross-coupled gates at its middle, so that the two wires are images of each other turned half a turn
CROSSING_TRACK = 8
STRIP_SPACE = 300


@dataclass
class Row:
    """Shapes of one side in the lower row's frame, with nets, drawn at one gate length in nm."""

    name: str
    l_nm: int
    pieces: list[tuple] = field(default_factory=list)
    pins: list[tuple] = field(default_factory=list)
    diffusion_nm2: dict[str, int] = field(default_factory=dict)
    landings: dict[str, list[int]] = field(default_factory=dict)

    def box(self, layer, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        self.pieces.append((layer, x0, y0, x1, y1, net))

    def pin(self, name: str, x0: int, y0: int, x1: int, y1: int) -> None:
        self.box(LAYER.LI1, x0, y0, x1, y1, name)
        self.pins.append((name, x0, y0, x1, y1))


def gate_length(plan: CellPlan) -> float:
    """The one gate length of the plan's devices, which the layout draws."""
    lengths = sorted({d.l for d in plan.devices})
    if len(lengths) != 1:
        found = ", ".join(f"{length:g}" for length in lengths) or "none"
        raise GiselError(f"{plan.name}: the layout draws one gate length, but the devices have {found} um")
    return lengths[0]


def device_named(plan: CellPlan, name: str) -> Device:
    for candidate in plan.devices:
        if candidate.name == name:
            return candidate
    raise GiselError(f"{plan.name}: no device {name}")


def numbered(plan: CellPlan, prefix: str) -> list[Device]:
    """Devices named `prefix` and a number, in number order."""
    found = sorted((d for d in plan.devices if d.name.startswith(prefix) and d.name[len(prefix):].isdigit()),
                   key=lambda d: int(d.name[len(prefix):]))
    if not found:
        raise GiselError(f"{plan.name}: no devices {prefix}0 and up")
    return found


def place(first: int, gaps: list[int]) -> list[int]:
    """Gate centres from `first`, each the given gap after the one before."""
    xs = [first]
    for gap in gaps:
        xs.append(xs[-1] + gap)
    return xs


def pad(row: Row, x: int, net: str) -> None:
    """A gate contact between the device rows whose li1 pad covers both gap tracks."""
    gate_contact(row, x, GAP_CONTACT_Y, row.l_nm, net, GAP_PAD_Y)


def poly(row: Row, x0: int, y0: int, x1: int, y1: int) -> None:
    row.box(LAYER.POLY, x0 - row.l_nm // 2, y0, x1 + row.l_nm // 2, y1)


def gap_bar(row: Row, x0: int, x1: int) -> None:
    """Join gates of one net in the gap, around their contact."""
    poly(row, x0, GAP_CONTACT_Y - rule("licon.8a"), x1, GAP_CONTACT_Y + rule("licon.1") + rule("licon.8a"))


def up_to_gap(row: Row, nfet: layout.Strip, x: int) -> None:
    """Run an nfet gate up to its contact in the gap."""
    poly(row, x, nfet.top, x, GAP_CONTACT_Y + rule("licon.1") + rule("licon.8a"))


def top_contact(row: Row, pfet: layout.Strip, x: int, w_nm: int, net: str, track: int) -> None:
    """Contact a pfet gate of width `w_nm` above the strip's widest finger and run li1 up to `track`."""
    contact = rule("licon.1")
    y = pfet.top + rule("licon.9")
    row.box(LAYER.POLY, x - row.l_nm // 2, pfet.y0 + w_nm, x + row.l_nm // 2, y + contact + rule("licon.8a"))
    row.box(LAYER.LICON1, x - contact // 2, y, x + contact // 2, y + contact)
    npc = rule("licon.15")
    row.box(LAYER.NPC, x - contact // 2 - npc, y - npc, x + contact // 2 + npc, y + contact + npc)

    # a wide pfet puts its contact above the track's landing, so the li1 column then reaches past the contact
    li_column(row, x, y - rule("li.5"), max(over(track), y + contact + rule("li.5")), net)


def over(track: int) -> int:
    """The top of a li1 column that an mcon on met1 `track` lands on."""
    return track_y(track) + rule("ct.1") // 2 + rule("m1.4")


def grid_sites(low: int, high: int) -> list[int]:
    """Site centres from `low` to `high`, where pins may stand."""
    return [x for x in (snap(template.site_x(k)) for k in range(SITES)) if low <= x <= high]


def pin_site(x: int, taken: list[int]) -> int:
    """The free site centre nearest `x`, at least a site from every pin already placed."""
    pitch = snap(template.SITE_WIDTH)
    free = [c for c in grid_sites(x - pitch, x + pitch) if all(abs(c - t) >= pitch for t in taken)]
    if not free:
        raise GiselError(f"gisel_carry2_1: no free pin site near {x} nm")
    return min(free, key=lambda c: (abs(c - x), c))


def strap(row: Row, net: str, xs: list[int]) -> None:
    """Join units of one net that are no neighbours on met1 over the nfet row, each pad run down to it."""
    for x in xs:
        li_column(row, x, track_y(STRAP_TRACK) - rule("ct.1"), GAP_PAD_Y[0] + rule("li.1"), net)
    wire(row, net, STRAP_TRACK, xs)


def gate_pin(row: Row, x: int, net: str, taken: list[int], pin: bool = True) -> int:
    """Bring a gate contacted in the gap to a li1 pin on the site grid, from the gap up to the top pin track."""
    site = pin_site(x, taken)
    taken.append(site)
    half = rule("li.1") // 2
    row.box(LAYER.LI1, min(x, site) - half, JOG_Y[0], max(x, site) + half, JOG_Y[1], net)
    top = over(PIN_TOP_TRACK)
    if pin:
        row.pin(net, site - half, JOG_Y[0], site + half, top)
    else:
        row.box(LAYER.LI1, site - half, JOG_Y[0], site + half, top, net)
    return site


def draw_side(plan: CellPlan, key: str, nets: dict[str, str], pins: list[str]) -> Row:
    """One side in the lower row's frame: tail, input units and latch in one strip, the buffer in another."""
    gate_l = gate_length(plan)
    l_nm = snap(gate_l)
    row = Row(plan.name, l_nm)
    inner, latch, other, middle, out = (nets[name] for name in ("inner", "latch", "other", "middle", "out"))
    units = numbered(plan, f"M{key}")
    upper = numbered(plan, f"MU{key}")
    cross = device_named(plan, f"MN{latch}")
    first_n, first_p = device_named(plan, f"MN{middle}"), device_named(plan, f"MP{middle}")
    second_n, second_p = device_named(plan, f"MN{out}"), device_named(plan, f"MP{out}")
    precharge, cross_p, inner_p = (device_named(plan, f"MR{latch}"), device_named(plan, f"MP{latch}"),
                                   device_named(plan, f"MR{inner}"))
    pairs = len(upper)
    if pairs % 2 or cross.fingers != 4 or second_n.fingers != 4 or first_p.fingers != 3 or first_n.fingers != 1:
        raise GiselError(f"{plan.name}: the layout draws an even number of tail pairs, four cross-coupled and four "
                         "output nfet fingers, one first-inverter nfet and three first-inverter pfets per side")
    if precharge.w != cross_p.w or second_p.fingers != 1 or inner_p.fingers != 1:
        raise GiselError(f"{plan.name}: the latch precharge and cross-coupled pfets share one width")

    contacted = layout.contacted_pitch(l_nm)
    series = l_nm + rule("poly.2")
    end = layout.device.end_extension() + l_nm // 2

    # tail pairs, then the input units from the outermost in, then the cross-coupled fingers
    gate_nets, node_nets, gaps = [], ["T"], []
    for index in range(pairs):
        foot = f"F{key}{index}"
        if index % 2 == 0:
            gate_nets += ["EN", "CLK"]
            node_nets += [foot, "VGND"]
        else:
            gate_nets += ["CLK", "EN"]
            node_nets += [foot, "T"]
        gaps += [series, contacted]
    for index, unit in enumerate(reversed(units)):
        gate_nets.append(unit.gate)
        node_nets.append(inner if index % 2 == 0 else "T")
        gaps.append(contacted)
    for index in range(cross.fingers):
        gate_nets.append(other)
        node_nets.append(latch if index % 2 == 0 else inner)
        gaps.append(contacted)
    gaps.pop()
    if node_nets[2 * pairs] != "T" or node_nets[-1] != inner:
        raise GiselError(f"{plan.name}: the tail must end on T and the latch fingers on {inner}")
    left = snap(template.DIFF_KEEPOUT)
    main_gates = place(left + end, gaps)
    main = layout.strip(row, tech.NFET, units[0].w, gate_l, main_gates, node_nets,
                        floating=tuple(f"F{key}{k}" for k in range(pairs)))

    # buffer nfets: the first inverter's narrow finger next to the latch, then the output fingers
    buffer_first = main_gates[-1] + 2 * end + STRIP_SPACE
    step = l_nm + layout.device.end_extension() + rule("poly.4")
    step_gap = max(contacted, ((step + 2 * tech.GRID_NM - 1) // (2 * tech.GRID_NM)) * 2 * tech.GRID_NM)
    buffer_gates = place(buffer_first, [step_gap] + [contacted] * (second_n.fingers - 1))
    buffer_nets = [middle, "VGND"] + [out if k % 2 == 0 else "VGND" for k in range(second_n.fingers)]
    buffer = layout.strip(row, tech.NFET, [first_n.w] + [second_n.w] * second_n.fingers, gate_l,
                          buffer_gates, buffer_nets)
    right = buffer_gates[-1] + end + snap(template.DIFF_KEEPOUT)
    if right > snap(template.width_of(SITES)):
        raise GiselError(f"{plan.name}: the nfet row needs {right} nm, more than {SITES} sites give")

    columns = dict(enumerate(main.nodes))
    tail_gates = main_gates[:2 * pairs]
    unit_gates = main_gates[2 * pairs:2 * pairs + len(units)]
    cross_gates = main_gates[2 * pairs + len(units):]
    cross_columns = main.nodes[2 * pairs + len(units):]
    near = cross_gates[2]
    far = 2 * cross_gates[-1] - near

    # pfets over the latch: inner precharge, latch precharge, cross-coupled, sharing the last gate's poly
    precharge_gates = [cross_gates[0], cross_gates[2], cross_gates[3]]
    latch_p = layout.strip(row, tech.PFET, [inner_p.w, precharge.w, cross_p.w], gate_l, precharge_gates,
                           [inner, "VPWR", latch, "VPWR"])

    # pfets over the buffer: three first-inverter fingers, then the output pfet on an output nfet's gate
    buffer_p_gates = [buffer_gates[0], buffer_gates[0] + contacted, buffer_gates[0] + 2 * contacted,
                      buffer_gates[3]]
    buffer_p = layout.strip(row, tech.PFET, [first_p.w] * 3 + [second_p.w], gate_l, buffer_p_gates,
                            [middle, "VPWR", middle, "VPWR", out])
    layout.rails(row, [main, buffer, latch_p, buffer_p])

    # tail node and inner node on met1 over the nfet row
    tail_x = [x for k, x in columns.items() if node_nets[k] == "T"]
    li_bottom = track_y(TAIL_TRACK) - rule("ct.1") // 2 - rule("m1.4")
    for x in tail_x:
        li_column(row, x, li_bottom, main.spans[main.nodes.index(x)][1], "T")
    wire(row, "T", TAIL_TRACK, tail_x)
    inner_x = [x for k, x in columns.items() if node_nets[k] == inner]
    wire(row, inner, INNER_TRACK, inner_x)
    row.landings["T"] = tail_x

    # tail gates: each pair of EN fingers around a T column and of CLK fingers around a VGND column
    enable_x, clock_x = [], []
    for k in range(1, 2 * pairs - 1, 2):
        a, b = tail_gates[k], tail_gates[k + 1]
        net = gate_nets[k]
        up_to_gap(row, main, a)
        up_to_gap(row, main, b)
        gap_bar(row, a, b)
        pad(row, a, net)
        (enable_x if net == "EN" else clock_x).append(a)
        if net == "CLK":
            li_column(row, a, GAP_PAD_Y[0], over(CLOCK_TRACK), net)
    for k in (0, 2 * pairs - 1):
        up_to_gap(row, main, tail_gates[k])
        pad(row, tail_gates[k], gate_nets[k])
        (enable_x if gate_nets[k] == "EN" else clock_x).append(tail_gates[k])
    enable_x.sort()
    clock_x.sort()
    wire(row, "EN", ENABLE_TRACK, enable_x)
    wire(row, "CLK", CLOCK_TRACK, clock_x)
    row.landings["EN"] = enable_x
    row.landings["CLK"] = clock_x

    # clock and enable pins over the tail, and the clock carried on to the precharge pfets
    taken = []
    gate_pin(row, enable_x[1], "EN", taken, pin="EN" in pins)
    clock_pin = gate_pin(row, clock_x[-1], "CLK", taken, pin="CLK" in pins)
    li_column(row, clock_pin, JOG_Y[0], over(PRECHARGE_TRACK), "CLK")
    for x, w in zip(precharge_gates[:2], (inner_p.w, precharge.w)):
        top_contact(row, latch_p, x, snap(w), "CLK", PRECHARGE_TRACK)
    # the precharge clock runs on past both latch risers, so that each latch wire crosses it the same way
    wire(row, "CLK", PRECHARGE_TRACK, [clock_pin] + precharge_gates[:2], reach=far)

    # input units: neighbours of one net join in poly, and each net gets one pin over the units
    unit_nets = [gate_nets[2 * pairs + k] for k in range(len(units))]
    for x in unit_gates:
        up_to_gap(row, main, x)
    home = {}
    index = 0
    while index < len(unit_nets):
        net = unit_nets[index]
        last = index
        while last + 1 < len(unit_nets) and unit_nets[last + 1] == net:
            last += 1
        x = unit_gates[index]
        if last > index:
            gap_bar(row, x, unit_gates[last])
        pad(row, x, net)
        if net in home:
            strap(row, net, [home[net], x])
        else:
            home[net] = x
            gate_pin(row, x, net, taken, pin=net in pins)
        index = last + 1

    # a port whose units all went to another port keeps a pin on a free site over the units
    for net in pins:
        if net in home or net in ("CLK", "EN", out):
            continue
        spare = [site for site in grid_sites(unit_gates[0], unit_gates[-1])
                 if all(abs(site - t) >= snap(template.SITE_WIDTH) for t in taken)]
        if not spare:
            raise GiselError(f"{plan.name}: no free pin site for {net}")
        taken.append(spare[0])
        row.pin(net, spare[0] - rule("li.1") // 2, JOG_Y[0], spare[0] + rule("li.1") // 2,
                over(PIN_TOP_TRACK))

    # cross-coupled gates joined under the nfet row; the last one shares its poly with the cross-coupled pfet
    poly(row, cross_gates[0], BOTTOM_BAR_Y[0], cross_gates[-1], BOTTOM_BAR_Y[1])
    for x in cross_gates:
        poly(row, x, BOTTOM_BAR_Y[0], x, main.y0)
    poly(row, cross_gates[-1], main.top, cross_gates[-1], latch_p.y0)
    pad(row, cross_gates[-1], other)
    mcons(row, OTHER_TRACKS[0], [cross_gates[-1]])
    along, across = rule("ct.1") // 2 + rule("m1.5"), rule("ct.1") // 2 + rule("m1.4")
    row.box(LAYER.MET1, cross_gates[-1] - along, track_y(OTHER_TRACKS[0]) - across, cross_gates[-1] + along,
            track_y(OTHER_TRACKS[1]) + across, other)

    # latch node: its nfet columns up to the gap, its pfet column down to the nfet one
    latch_columns = [x for x in cross_columns if node_nets[main.nodes.index(x)] == latch]
    for x in latch_columns:
        span = main.spans[main.nodes.index(x)]
        li_column(row, x, span[0], GAP_PAD_Y[1], latch)
    pfet_latch = latch_p.nodes[2]
    li_column(row, pfet_latch, GAP_PAD_Y[0],
              max(latch_p.spans[2][1], over(LATCH_TRACK)), latch)
    inner_column = latch_p.nodes[0]
    li_column(row, inner_column, main.spans[main.nodes.index(inner_column)][0], latch_p.spans[0][1], inner)

    # buffer: first inverter gates on the latch node, output gates on the middle node
    poly(row, buffer_gates[0], buffer.y0 + snap(first_n.w), buffer_gates[0],
         GAP_CONTACT_Y + rule("licon.1") + rule("licon.8a"))
    poly(row, buffer_p_gates[0], GAP_CONTACT_Y - rule("licon.8a"), buffer_p_gates[0], buffer_p.y0)
    poly(row, buffer_p_gates[0], buffer_p.y0 - rule("poly.8") - 2 * l_nm // 5, buffer_p_gates[2],
         buffer_p.y0 - rule("poly.8"))
    pad(row, buffer_gates[0], latch)
    poly(row, buffer_gates[1], BOTTOM_BAR_Y[0], buffer_gates[-1], BOTTOM_BAR_Y[1])
    for x in buffer_gates[1:]:
        poly(row, x, BOTTOM_BAR_Y[0], x, buffer.y0)
    poly(row, buffer_gates[3], buffer.top, buffer_gates[3], buffer_p.y0)
    pad(row, buffer_gates[3], middle)
    li_column(row, buffer.nodes[0], buffer.spans[0][0], buffer_p.spans[0][1], middle)
    li_column(row, buffer_p.nodes[2], track_y(MIDDLE_TRACK) - rule("ct.1"), buffer_p.spans[2][1], middle)
    wire(row, middle, MIDDLE_TRACK, [buffer.nodes[0], buffer_p.nodes[2], buffer_gates[3]])

    # latch wires: the nfet columns below the gap, the pfet and the first inverter above it
    wire(row, latch, LATCH_LOW_TRACK, latch_columns)
    li_column(row, buffer_gates[0], GAP_PAD_Y[0], over(LATCH_TRACK), latch)
    wire(row, latch, LATCH_TRACK, [pfet_latch, buffer_gates[0]], reach=far)
    wire(row, latch, LATCH_TRACK, [pfet_latch], reach=near)

    # output: both output columns joined on met1, and the pin on the one under the output pfet
    out_x = [buffer.nodes[k] for k, net in enumerate(buffer_nets) if net == out]
    output = buffer_p.nodes[-1]
    if output not in out_x:
        raise GiselError(f"{plan.name}: the output pfet does not stand over an output column")
    for x in out_x:
        if x != output:
            li_column(row, x, buffer.spans[buffer.nodes.index(x)][0], buffer.spans[buffer.nodes.index(x)][1], out)
    wire(row, out, OUTPUT_TRACK, out_x)
    x0, x1 = layout.on_track(output - rule("li.1") // 2, output + rule("li.1") // 2)
    bottom = buffer.spans[buffer.nodes.index(output)][0]
    if out in pins:
        row.pin(out, x0, bottom, x1, buffer_p.spans[len(buffer_p.nodes) - 1][1])
    else:
        row.box(LAYER.LI1, x0, bottom, x1, buffer_p.spans[len(buffer_p.nodes) - 1][1], out)

    # where the latch wires change rows
    row.landings["latch"] = [near, far]
    row.landings["other"] = [cross_gates[-1]]
    row.landings["keepout"] = [min(latch_columns[0], near), max(far, buffer_gates[0])]
    missing = [name for name in pins if name not in {drawn[0] for drawn in row.pins}]
    if missing:
        raise GiselError(f"{plan.name}: no pin drawn for {', '.join(missing)}")
    return row


def emit(canvas: Canvas, plan: CellPlan, row: Row, upper: bool) -> None:
    height = snap(template.DOUBLE_ROW_HEIGHT)
    for layer, x0, y0, x1, y1, net in row.pieces:
        if upper:
            y0, y1 = height - y1, height - y0
        canvas.box(layer, x0, y0, x1, y1, net)
    for net, area in row.diffusion_nm2.items():
        canvas.diffusion_nm2[net] = canvas.diffusion_nm2.get(net, 0) + area
    for name, x0, y0, x1, y1 in row.pins:
        if upper:
            y0, y1 = height - y1, height - y0
        canvas.pin(plan.port(name), x0, y0, x1, y1)


def via(canvas: Canvas, x: int, y: int) -> None:
    """A via1 with its met1 and met2 pads."""
    size = rule("via.1a")
    canvas.box(LAYER.VIA, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    m1x, m1y = size // 2 + rule("via.5a"), size // 2 + rule("via.4a")
    canvas.box(LAYER.MET1, x - m1x, y - m1y, x + m1x, y + m1y)
    m2 = size // 2 + rule("m2.5")
    canvas.box(LAYER.MET2, x - m2, y - m2, x + m2, y + m2)


def met2(canvas: Canvas, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
    """A met2 wire between two points, vertical or horizontal, as wide as a via pad."""
    half = rule("via.1a") // 2 + rule("m2.5")
    canvas.box(LAYER.MET2, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def riser(canvas: Canvas, net: str, x: int, track: int) -> None:
    """Join a net on `track` of the lower row to its image in the upper row with a straight met2 wire."""
    low = track_y(track)
    high = snap(template.DOUBLE_ROW_HEIGHT) - low
    via(canvas, x, low)
    via(canvas, x, high)
    met2(canvas, net, x, low, x, high)


def draw(plan: CellPlan) -> Canvas:
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas, plan.rows)
    sides = {}
    for name, upper in (("true", False), ("complement", True)):
        nets = SIDE_NETS[name]
        data = [port.name for port in plan.inputs if port.name not in ("CLK", "EN")]
        pins = [pin for pin in data if pin.endswith("_N") == upper] + [nets["out"]]
        if not upper:
            pins += ["CLK", "EN"]
        sides[name] = draw_side(plan, nets["key"], nets, pins)
        emit(canvas, plan, sides[name], upper)
    lower = sides["true"]

    # tail, clock and enable joined across the middle rail
    tails = lower.landings["T"]
    riser(canvas, "T", tails[1], TAIL_TRACK)
    riser(canvas, "EN", lower.landings["EN"][2], ENABLE_TRACK)
    riser(canvas, "CLK", lower.landings["CLK"][0], CLOCK_TRACK)

    # latch wires: the lower row's latch (QN) rises from the far landing to the upper row's gates, and the upper
    # row's latch (Q) falls from the near landing to the lower row's gates
    height = snap(template.DOUBLE_ROW_HEIGHT)
    near, far = lower.landings["latch"]
    middle = lower.landings["other"][0]
    low_turn = track_y(CROSSING_TRACK)
    high_turn = height - low_turn
    latch_y, other_y = track_y(LATCH_TRACK), track_y(OTHER_TRACKS[1])
    for x, y in ((far, latch_y), (middle, height - other_y), (near, height - latch_y), (middle, other_y)):
        via(canvas, x, y)
    met2(canvas, "QN", far, latch_y, far, high_turn)
    met2(canvas, "QN", far, high_turn, middle, high_turn)
    met2(canvas, "QN", middle, high_turn, middle, height - other_y)
    met2(canvas, "Q", near, height - latch_y, near, low_turn)
    met2(canvas, "Q", near, low_turn, middle, low_turn)
    met2(canvas, "Q", middle, low_turn, middle, other_y)

    # keep routing off and beside the latch wires
    low, high = lower.landings["keepout"]
    low -= snap(template.SITE_WIDTH)
    high += snap(template.SITE_WIDTH)
    bottom = track_y(LATCH_LOW_TRACK - 1) - rule("m1.1")
    top = track_y(LATCH_TRACK + 1) + rule("m1.1")
    canvas.keepout("met1", low, bottom, high, top)
    canvas.keepout("met1", low, height - top, high, height - bottom)
    canvas.keepout("met2", low, bottom, high, height - bottom)
    return canvas
