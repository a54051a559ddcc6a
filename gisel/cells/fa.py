"""Mirror full adder"""

from gisel import tech
from gisel.cells import layout
from gisel.cells.layout import gate_contact, li_column, track_y, wire
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

GATE_L = 0.5

# (nfet W, pfet W) of each stage: the carry mirror and the output inverters at the inverter's drive 1,
# the sum mirror at the thick-oxide minimum nfet width
CARRY_W = (0.75, 1.5)
SUM_W = (0.42, 0.84)
OUTPUT_W = (0.75, 1.5)

# nfets as (drain, gate, source, widths); each pfet mirrors its nfet with the nets of PFET_NETS
NFETS = {
    "MNCO": ("COUT", "CON", "VGND", OUTPUT_W),
    "MNGA": ("NG", "A", "VGND", CARRY_W),
    "MNGB": ("CON", "B", "NG", CARRY_W),
    "MNCI": ("CON", "CI", "NC", CARRY_W),
    "MNCA": ("NC", "A", "VGND", CARRY_W),
    "MNCB": ("NC", "B", "VGND", CARRY_W),
    "MNTA": ("NT1", "A", "VGND", SUM_W),
    "MNTB": ("NT2", "B", "NT1", SUM_W),
    "MNTC": ("SN", "CI", "NT2", SUM_W),
    "MNSN": ("SN", "CON", "NS", SUM_W),
    "MNSA": ("NS", "A", "VGND", SUM_W),
    "MNSB": ("NS", "B", "VGND", SUM_W),
    "MNSC": ("NS", "CI", "VGND", SUM_W),
    "MNSO": ("SUM", "SN", "VGND", OUTPUT_W),
}
PFET_NETS = {"VGND": "VPWR", "NG": "PG", "NC": "PC", "NT1": "PT1", "NT2": "PT2", "NS": "PS"}

# diffusion strips left to right, by nfet: the carry node sits between the CI and B devices, and the sum
# mirror starts with its carry gate to keep the carry node's wire short
STRIPS = (("MNCO", "MNGA", "MNGB", "MNCI", "MNCA", "MNCB"),
          ("MNSN", "MNTC", "MNTB", "MNTA", "MNSA", "MNSB", "MNSC"),
          ("MNSO",))

# met1 tracks of the cell's own wires; CI, CON and SN, which switch together, each lie between quiet nets
TRACKS = {"CI": 1, "NC": 2, "NS": 3, "CON": 4, "A": 5, "SN": 6, "PC": 7, "B": 8, "PS": 9}

# the input pins sit on the carry mirror's gates, the CI pin on the device next to the carry node
PIN_DEVICES = {"A": "MNGA", "B": "MNGB", "CI": "MNCI"}


def pfet_name(nfet: str) -> str:
    return "MP" + nfet[2:]


def mirror(net: str) -> str:
    return PFET_NETS.get(net, net)


def devices() -> tuple[Device, ...]:
    found = []
    for name, (drain, gate, source, (nfet_w, _)) in NFETS.items():
        found.append(Device(name, tech.NFET, nfet_w, GATE_L, 1, drain, gate, source, "VNB"))
    for name, (drain, gate, source, (_, pfet_w)) in NFETS.items():
        found.append(Device(pfet_name(name), tech.PFET, pfet_w, GATE_L, 1, mirror(drain), gate, mirror(source),
                            "VPB"))
    return tuple(found)


def chain(names: tuple[str, ...]) -> list[str]:
    """Node nets of a strip of nfets, left to right; neighbouring devices must share a node."""
    first = NFETS[names[0]]
    ends = [first[2], first[0]]
    if len(names) > 1:
        following = NFETS[names[1]]
        shared = {following[0], following[2]}
        if ends[1] not in shared:
            ends.reverse()
    nodes = ends
    for name in names[1:]:
        drain, _, source, _ = NFETS[name]
        if nodes[-1] == drain:
            nodes.append(source)
        elif nodes[-1] == source:
            nodes.append(drain)
        else:
            raise GiselError(f"gisel_fa: {name} shares no node with its left neighbour in its strip")
    return nodes


def strip_sites(l_nm: int) -> list[list[int]]:
    """Gate sites of every strip."""
    found = []
    site = layout.first_gate_site(l_nm)
    for names in STRIPS:
        sites = layout.gate_sites(site, len(names))
        found.append(sites)
        site = layout.next_strip_site(layout.site_x(sites[-1]), l_nm)
    return found


def plan(drive: int) -> CellPlan:
    if drive != 1:
        raise GiselError(f"gisel_fa has no drive {drive}; the only drive is 1")
    l_nm = snap(GATE_L)
    last = layout.site_x(strip_sites(l_nm)[-1][-1])
    ports = (Port("A", "input", "signal", "li1"), Port("B", "input", "signal", "li1"),
             Port("CI", "input", "signal", "li1"), VGND, VNB, VPB, VPWR, Port("COUT", "output", "signal", "li1"),
             Port("SUM", "output", "signal", "li1"))
    return CellPlan(
        name=f"gisel_fa_{drive}",
        family="fa",
        about="mirror full adder",
        ports=ports,
        devices=devices(),
        sites=layout.sites_to(layout.right_edge(last, l_nm)),
        lef_class="CORE",
        functions={"COUT": "(A&B)|(A&CI)|(B&CI)", "SUM": "A^B^CI"},
        draw=draw,
    )


def floating_nets(plan: CellPlan) -> tuple[str, ...]:
    """Series nodes that appear once and drive no gate, which take no contact."""
    gates = {gate for _, gate, _, _ in NFETS.values()}
    nodes = [net for names in STRIPS for net in chain(names)]
    ports = {port.name for port in plan.ports}
    return tuple(net for net in dict.fromkeys(nodes) if nodes.count(net) == 1 and net not in gates | ports)


def draw(plan: CellPlan) -> Canvas:
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    l_nm = snap(GATE_L)
    half_l = l_nm // 2
    half = rule("li.1") // 2
    floating = floating_nets(plan)

    # diffusion strips of both rows
    nfets, pfets, gates = [], [], []
    for names, sites in zip(STRIPS, strip_sites(l_nm)):
        xs = [layout.site_x(site) for site in sites]
        nodes = chain(names)
        nfet_w, pfet_w = NFETS[names[0]][3]
        if any(NFETS[name][3] != (nfet_w, pfet_w) for name in names):
            raise GiselError(f"{plan.name}: one strip holds devices of two widths")
        nfets.append(layout.strip(canvas, tech.NFET, nfet_w, GATE_L, xs, nodes, floating))
        pfets.append(layout.strip(canvas, tech.PFET, pfet_w, GATE_L, xs, [mirror(net) for net in nodes],
                                  tuple(mirror(net) for net in floating)))
        gates += [(name, NFETS[name][1], x, nfets[-1].top) for name, x in zip(names, xs)]
    layout.rails(canvas, nfets + pfets)
    nfet_top = max(strip.top for strip in nfets)
    pfet_y = min(strip.y0 for strip in pfets)
    if canvas.width_nm < layout.right_edge(gates[-1][2], l_nm):
        raise GiselError(f"{plan.name}: the strips need more than {plan.sites} sites")

    # gates through the gap, each contacted there and padded to its pin span or its net's track
    contact_y = layout.gap_contact_y(nfet_top, pfet_y)
    pin_y0, pin_y1 = layout.pin_span()
    taps: dict[str, list[int]] = {}
    for name, net, x, top in gates:
        canvas.box(LAYER.POLY, x - half_l, top, x + half_l, pfet_y)
        if PIN_DEVICES.get(net) == name:
            gate_contact(canvas, x, contact_y, l_nm, net, (pin_y0, pin_y1))
            canvas.pin(plan.port(net), x - half, pin_y0, x + half, pin_y1)
        else:
            y = track_y(TRACKS[net])
            gate_contact(canvas, x, contact_y, l_nm, net, (min(y - half, contact_y), max(y + half, contact_y)))
        taps.setdefault(net, []).append(x)

    # nodes that both rows share run through the gap; the outputs are pins there
    shared = set()
    for index, (nfet, pfet) in enumerate(zip(nfets, pfets)):
        for k, net in enumerate(nfet.nets):
            if k not in nfet.spans or pfet.nets[k] != net:
                continue
            shared.add((index, k))
            x, low, high = nfet.nodes[k], nfet.spans[k][0], pfet.spans[k][1]
            if net in TRACKS:
                li_column(canvas, x, low, high, net)
                taps.setdefault(net, []).append(x)
                continue
            x0, x1 = layout.on_track(x - half, x + half)
            canvas.box(LAYER.LI1, x0, low, x1, high, net)
            canvas.pin(plan.port(net), x0, low, x1, high)

    # nodes of one row reach their track over their own devices
    for strips in (nfets, pfets):
        for index, drawn in enumerate(strips):
            for k, net in enumerate(drawn.nets):
                if k not in drawn.spans or net not in TRACKS or (index, k) in shared:
                    continue
                y = track_y(TRACKS[net])
                low, high = drawn.spans[k]
                li_column(canvas, drawn.nodes[k], min(low, y - half), max(high, y + half), net)
                taps.setdefault(net, []).append(drawn.nodes[k])

    # one met1 wire for each net with more than one tap
    for net, xs in taps.items():
        if len(xs) < 2:
            raise GiselError(f"{plan.name}: {net} has a single tap, so its track is not needed")
        wire(canvas, net, TRACKS[net], sorted(xs))
    return canvas
