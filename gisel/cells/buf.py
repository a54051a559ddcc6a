"""Buffer family"""

from gisel import tech, template
from gisel.cells import layout
from gisel.cells.layout import gate_contact, li_jog, wire
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

GATE_L = 0.5

# output stage: fingers of the inverter's devices
DRIVES = {1: 1, 2: 2, 4: 4}
NFET_W = 0.75
PFET_W = 1.5

# first stage (nfet W, pfet W): small for drives 1 and 2 to keep the input light, one full finger pair for drive 4
FIRST = {1: (0.42, 0.84), 2: (0.42, 0.84), 4: (0.75, 1.5)}

# met1 tracks of the input pin, over the first pfet where its gate is contacted above it, else in the gap
ABOVE_PIN_TRACKS = (8, 9)
GAP_PIN_TRACKS = (4, 5)

# met1 track that carries the first stage's output under an input pin in the gap
INNER_TRACK = 3


def plan(drive: int) -> CellPlan:
    if drive not in DRIVES:
        raise GiselError(f"gisel_buf has no drive {drive}; drives are {', '.join(map(str, DRIVES))}")
    fingers = DRIVES[drive]
    first_n, first_p = FIRST[drive]
    devices = (Device("MNI", tech.NFET, first_n, GATE_L, 1, "AN", "A", "VGND", "VNB"),
               Device("MPI", tech.PFET, first_p, GATE_L, 1, "AN", "A", "VPWR", "VPB"),
               Device("MNO", tech.NFET, NFET_W, GATE_L, fingers, "X", "AN", "VGND", "VNB"),
               Device("MPO", tech.PFET, PFET_W, GATE_L, fingers, "X", "AN", "VPWR", "VPB"))
    ports = (Port("A", "input", "signal", "li1"), VGND, VNB, VPB, VPWR, Port("X", "output", "signal", "li1"))
    xs = gate_xs(fingers)
    return CellPlan(
        name=f"gisel_buf_{drive}",
        family="buf",
        about=f"buffer, drive {drive}",
        ports=ports,
        devices=devices,
        sites=layout.sites_to(layout.right_edge(xs[-1], snap(GATE_L))),
        lef_class="CORE",
        functions={"X": "A"},
        draw=draw,
        drive=drive,
    )


def gate_xs(fingers: int) -> list[int]:
    """Gate centres: the first stage's gate, then the output fingers, which share its source column.

    The output fingers sit at the contacted pitch instead of two sites apart where that saves a site.
    """
    l_nm = snap(GATE_L)
    first = layout.first_gate_site(l_nm)
    xs = [layout.site_x(site) for site in layout.gate_sites(first, fingers + 1)]
    close = layout.contacted_pitch(l_nm)
    tight = xs[:2] + [xs[1] + close * k for k in range(1, fingers)]
    if layout.sites_to(layout.right_edge(tight[-1], l_nm)) < layout.sites_to(layout.right_edge(xs[-1], l_nm)):
        return tight
    return xs


def draw(plan: CellPlan) -> Canvas:
    first_n, first_p, second_n, second_p = plan.devices
    fingers = second_n.fingers
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    l_nm = snap(GATE_L)
    half_l = l_nm // 2
    half = rule("li.1") // 2
    xs = gate_xs(fingers)
    first_x, second_xs = xs[0], xs[1:]

    # one strip per row: the first stage's output, its gate, the shared source, then the output fingers
    output = ["X" if k % 2 == 0 else "VGND" for k in range(fingers)]
    nfet_widths = [first_n.w] + [second_n.w] * fingers
    nfet = layout.strip(canvas, tech.NFET, nfet_widths, GATE_L, xs, ["AN", "VGND"] + output)
    pfet = layout.strip(canvas, tech.PFET, [first_p.w] + [second_p.w] * fingers, GATE_L, xs,
                        ["AN", "VPWR"] + ["VPWR" if net == "VGND" else net for net in output])
    layout.rails(canvas, [nfet, pfet])

    # gates through the gap, from the top of each gate's own diffusion
    contact_y = layout.gap_contact_y(nfet.top, pfet.y0)
    contact = rule("licon.1")
    for x, w in zip(xs, nfet_widths):
        canvas.box(LAYER.POLY, x - half_l, nfet.y0 + snap(w), x + half_l, pfet.y0)
    if fingers > 1:
        bar = rule("licon.8a")
        canvas.box(LAYER.POLY, second_xs[0] - half_l, contact_y - bar, second_xs[-1] + half_l,
                   contact_y + contact + bar)

    # first stage's output through the gap
    an_x = nfet.node("AN")[0]
    layout.li_column(canvas, an_x, nfet.spans[0][0], pfet.spans[0][1], "AN")
    middle = contact_y + contact // 2

    # A narrow first pfet leaves room to contact the input above it, so that the first stage's output reaches the
    # output gates in li1 across the gap; that wire is shorter and couples less to A than a met1 crossing.
    top_y = pfet.y0 + snap(first_p.w) + rule("licon.9")
    rail = snap(template.ROW_HEIGHT) - snap(template.LI1_RAIL_WIDTH) // 2
    if top_y + contact + rule("li.5") + rule("li.3") <= rail:
        canvas.box(LAYER.POLY, first_x - half_l, pfet.y0 + snap(first_p.w), first_x + half_l,
                   top_y + contact + rule("licon.8a"))
        pin_y0 = layout.track_y(ABOVE_PIN_TRACKS[0]) - half
        pin_y1 = max(top_y + contact + rule("li.5"), layout.track_y(ABOVE_PIN_TRACKS[-1]) + half)
        gate_contact(canvas, first_x, top_y, l_nm, "A", (pin_y0, pin_y1))
        canvas.pin(plan.port("A"), first_x - half, pin_y0, first_x + half, pin_y1)
        gate_contact(canvas, second_xs[0], contact_y, l_nm, "AN", (middle, middle))
        li_jog(canvas, an_x, second_xs[0], middle, "AN")
    else:
        pin_y0, pin_y1 = layout.track_y(GAP_PIN_TRACKS[0]) - half, layout.track_y(GAP_PIN_TRACKS[-1]) + half
        gate_contact(canvas, first_x, contact_y, l_nm, "A", (pin_y0, pin_y1))
        canvas.pin(plan.port("A"), first_x - half, pin_y0, first_x + half, pin_y1)
        inner_y = layout.track_y(INNER_TRACK)
        gate_contact(canvas, second_xs[0], contact_y, l_nm, "AN", (inner_y - rule("ct.1") // 2, contact_y))
        wire(canvas, "AN", INNER_TRACK, [an_x, second_xs[0]])

    # output columns through the gap, joined there
    outputs = nfet.node("X")
    for x in outputs:
        low = nfet.spans[nfet.nodes.index(x)][0]
        high = pfet.spans[pfet.nodes.index(x)][1]
        x0, x1 = layout.on_track(x - half, x + half)
        canvas.box(LAYER.LI1, x0, low, x1, high, "X")
        canvas.pin(plan.port("X"), x0, low, x1, high)
    if len(outputs) > 1:
        li_jog(canvas, outputs[0], outputs[-1], middle, "X")
        canvas.pin(plan.port("X"), outputs[0] - half, middle - half, outputs[-1] + half, middle + half)
    return canvas
