"""Two-input NAND"""

from gisel import tech, template
from gisel.cells import layout
from gisel.cells.layout import gate_contact, track_y, wire
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

# series stacks of each drive, and one pfet finger per input and stack
DRIVES = {1: 1, 2: 2}
NFET_W = 0.75
PFET_W = 1.5
GATE_L = 0.5

# gate order of a stack and of its mirror image: A next to the output, B next to VGND
PATTERN = ("A", "B", "B", "A")

# met1 tracks of the cell's own wires: the strap of A's two gates and the join of Y's pfet columns
STRAP_TRACK = 4
OUTPUT_TRACK = 7

# lowest met1 track of an input pin, above the li1 jog that brings Y from the nfet row
PIN_TRACK = 3
JOG_TRACK = 2


def devices(stacks: int) -> tuple[Device, ...]:
    found = []
    for k in range(stacks):
        found += [Device(f"MNA{k}", tech.NFET, NFET_W, GATE_L, 1, "Y", "A", f"N{k}", "VNB"),
                  Device(f"MNB{k}", tech.NFET, NFET_W, GATE_L, 1, f"N{k}", "B", "VGND", "VNB")]
    found += [Device("MPA", tech.PFET, PFET_W, GATE_L, stacks, "Y", "A", "VPWR", "VPB"),
              Device("MPB", tech.PFET, PFET_W, GATE_L, stacks, "Y", "B", "VPWR", "VPB")]
    return tuple(found)


def columns(stacks: int) -> tuple[list[str], list[str], list[str]]:
    """Gate nets and the nfet and pfet node nets, left to right, for `stacks` series stacks.

    Y takes the outer nfet columns and the pfet column between the gates of each stack.
    """
    gates, nfet, pfet = [], ["Y"], ["VPWR"]
    for k in range(stacks):
        gates += PATTERN[:2] if k % 2 == 0 else PATTERN[2:]
        nfet += [f"N{k}", "VGND" if k % 2 == 0 else "Y"]
        pfet += ["Y", "VPWR"]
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
    half = rule("li.1") // 2
    xs = [layout.site_x(site) for site in layout.gate_sites(layout.first_gate_site(l_nm), len(gate_nets))]

    # diffusion strips, series nodes left floating
    floating = tuple(net for net in nfet_nets if net.startswith("N"))
    nfet = layout.strip(canvas, tech.NFET, NFET_W, GATE_L, xs, nfet_nets, floating)
    pfet = layout.strip(canvas, tech.PFET, PFET_W, GATE_L, xs, pfet_nets)
    layout.rails(canvas, [nfet, pfet])

    # Y: each outer nfet column jogs in li1 under its A gate to the pfet column of its stack
    jog_y = track_y(JOG_TRACK)
    outer, inner = nfet.node("Y"), pfet.node("Y")
    if len(outer) != len(inner):
        raise GiselError(f"{plan.name}: {len(outer)} nfet output columns for {len(inner)} pfet ones")
    for low, high in zip(outer, inner):
        span = nfet.spans[nfet.nodes.index(low)]
        if not (span[0] <= jog_y - half and jog_y + half <= span[1]):
            raise GiselError(f"{plan.name}: met1 track {JOG_TRACK} leaves the nfet output column")
        layout.li_jog(canvas, low, high, jog_y, "Y")
        top = pfet.spans[pfet.nodes.index(high)][1]
        canvas.box(LAYER.LI1, high - half, jog_y - half, high + half, top, "Y")
        canvas.pin(plan.port("Y"), high - half, jog_y - half, high + half, top)
    if len(inner) > 1:
        wire(canvas, "Y", OUTPUT_TRACK, inner)

    # gates through the gap, each run of one net joined by a poly bar and contacted at its first gate
    contact_y = layout.gap_contact_y(nfet.top, pfet.y0)
    for x in xs:
        canvas.box(LAYER.POLY, x - half_l, nfet.top, x + half_l, pfet.y0)
    pin_y0, pin_y1 = track_y(PIN_TRACK) - half, track_y(template.MET1_SIGNAL_TRACKS[-1]) + half
    if pin_y0 < jog_y + half + rule("li.3"):
        raise GiselError(f"{plan.name}: the input pins meet the output's li1 jog")
    taps = {"A": [], "B": []}
    for first, last in runs(gate_nets):
        net = gate_nets[first]
        bar = rule("licon.8a")
        canvas.box(LAYER.POLY, xs[first] - half_l, contact_y - bar, xs[last] + half_l,
                   contact_y + rule("licon.1") + bar)
        x = xs[first]
        gate_contact(canvas, x, contact_y, l_nm, net, (pin_y0, pin_y1))
        canvas.pin(plan.port(net), x - half, pin_y0, x + half, pin_y1)
        taps[net].append(x)

    # strap the gates of an input that are not neighbours in met1
    for net, found in taps.items():
        if len(found) > 1:
            wire(canvas, net, STRAP_TRACK, found)
    if canvas.width_nm < layout.right_edge(xs[-1], l_nm):
        raise GiselError(f"{plan.name}: the strips need more than {plan.sites} sites")
    return canvas
