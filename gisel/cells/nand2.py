"""Two-input NAND"""

from gisel import tech
from gisel.cells import layout
from gisel.cells.layout import gate_contact, track_y, wire
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

# series stacks of each drive; each nfet of a stack is 1.5 um as two parallel stacks of 0.75 um fingers
DRIVES = {1: 2, 2: 4}
NFET_W = 0.75
PFET_W = 0.75
GATE_L = 0.5

# gate order of one pair of stacks: B next to the output, A next to VGND
PATTERN = ("B", "A", "A", "B")

# met1 tracks of the cell's own wires
STRAP_TRACKS = {"B": 2, "A": 3}
OUTPUT_TRACK = 7


def devices(stacks: int) -> tuple[Device, ...]:
    found = []
    for k in range(stacks):
        found += [Device(f"MNB{k}", tech.NFET, NFET_W, GATE_L, 1, "Y", "B", f"N{k}", "VNB"),
                  Device(f"MNA{k}", tech.NFET, NFET_W, GATE_L, 1, f"N{k}", "A", "VGND", "VNB")]
    found += [Device("MPA", tech.PFET, PFET_W, GATE_L, stacks, "Y", "A", "VPWR", "VPB"),
              Device("MPB", tech.PFET, PFET_W, GATE_L, stacks, "Y", "B", "VPWR", "VPB")]
    return tuple(found)


def columns(stacks: int) -> tuple[list[str], list[str], list[str]]:
    """Gate nets and the nfet and pfet node nets, left to right, for `stacks` series stacks."""
    gates = list(PATTERN * (stacks // 2))
    nfet, pfet = ["Y"], ["Y"]
    for k in range(stacks // 2):
        nfet += [f"N{2 * k}", "VGND", f"N{2 * k + 1}", "Y"]
        pfet += ["VPWR", "Y", "VPWR", "Y"]
    return gates, nfet, pfet


def plan(drive: int) -> CellPlan:
    if drive not in DRIVES:
        raise GiselError(f"gisel_nand2 has no drive {drive}; drives are {', '.join(map(str, DRIVES))}")
    stacks = DRIVES[drive]
    gates = len(columns(stacks)[0])
    sites = layout.gate_sites(layout.first_gate_site(snap(GATE_L)), gates)
    width = layout.right_edge(layout.site_x(sites[-1]), snap(GATE_L))
    ports = (Port("A", "input", "signal", "li1"), Port("B", "input", "signal", "li1"), VGND, VNB, VPB, VPWR,
             Port("Y", "output", "signal", "li1"))
    return CellPlan(
        name=f"gisel_nand2_{drive}",
        family="nand2",
        about=f"two-input NAND, drive {drive}",
        ports=ports,
        devices=devices(stacks),
        sites=layout.sites_to(width),
        lef_class="CORE",
        functions={"Y": "!(A&B)"},
        draw=draw,
        drive=drive,
    )


def runs(nets: list[str]) -> list[tuple[int, int]]:
    """First and last index of every run of equal neighbouring gate nets."""
    found = []
    start = 0
    for k in range(1, len(nets) + 1):
        if k == len(nets) or nets[k] != nets[start]:
            found.append((start, k - 1))
            start = k
    return found


def draw(plan: CellPlan) -> Canvas:
    stacks = sum(1 for device in plan.devices if device.name.startswith("MNA"))
    gate_nets, nfet_nets, pfet_nets = columns(stacks)
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    l_nm = snap(GATE_L)
    half_l = l_nm // 2
    xs = [layout.site_x(site) for site in layout.gate_sites(layout.first_gate_site(l_nm), len(gate_nets))]

    # diffusion strips, series nodes left floating
    floating = tuple(net for net in nfet_nets if net.startswith("N"))
    nfet = layout.strip(canvas, tech.NFET, NFET_W, GATE_L, xs, nfet_nets, floating)
    pfet = layout.strip(canvas, tech.PFET, PFET_W, GATE_L, xs, pfet_nets)
    layout.rails(canvas, [nfet, pfet])

    # gates through the gap, each run of one net joined by a poly bar and contacted at its first gate
    contact_y = layout.gap_contact_y(nfet.top, pfet.y0)
    for x in xs:
        canvas.box(LAYER.POLY, x - half_l, nfet.top, x + half_l, pfet.y0)
    pin_y0, pin_y1 = layout.pin_span()
    pinned = set()
    taps = {"A": [], "B": []}
    for first, last in runs(gate_nets):
        net = gate_nets[first]
        bar = rule("licon.8a")
        canvas.box(LAYER.POLY, xs[first] - half_l, contact_y - bar, xs[last] + half_l,
                   contact_y + rule("licon.1") + bar)
        x = xs[first]
        if net not in pinned:
            gate_contact(canvas, x, contact_y, l_nm, net, (pin_y0, pin_y1))
            half = rule("li.1") // 2
            canvas.pin(plan.port(net), x - half, pin_y0, x + half, pin_y1)
            pinned.add(net)
        else:
            gate_contact(canvas, x, contact_y, l_nm, net, (track_y(STRAP_TRACKS[net]) - rule("ct.1") // 2, contact_y))
        taps[net].append(x)

    # strap the runs of each input in met1 over the nfets
    for net, found in taps.items():
        if len(found) > 1:
            wire(canvas, net, STRAP_TRACKS[net], found)

    # output: columns shared by both rows run through the gap, and every pfet output column is strapped in met1
    shared = [x for x in nfet.node("Y") if x in pfet.node("Y")]
    if not shared:
        raise GiselError(f"{plan.name}: no output column is shared by both rows")
    for x in shared:
        index = nfet.nodes.index(x)
        low = nfet.spans[index][0]
        high = pfet.spans[pfet.nodes.index(x)][1]
        x0, x1 = layout.on_track(x - rule("li.1") // 2, x + rule("li.1") // 2)
        canvas.box(LAYER.LI1, x0, low, x1, high, "Y")
        canvas.pin(plan.port("Y"), x0, low, x1, high)
    wire(canvas, "Y", OUTPUT_TRACK, pfet.node("Y"))
    if canvas.width_nm < layout.right_edge(xs[-1], l_nm):
        raise GiselError(f"{plan.name}: the strips need more than {plan.sites} sites")
    return canvas

