"""Buffer family"""

from gisel import tech
from gisel.cells import layout
from gisel.cells.layout import gate_contact, li_jog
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
    """Gate centres: the first stage's gate, then the output stage's after the diffusion spacing."""
    l_nm = snap(GATE_L)
    first = layout.site_x(layout.first_gate_site(l_nm))
    second = layout.next_strip_site(first, l_nm)
    return [first] + [layout.site_x(site) for site in layout.gate_sites(second, fingers)]


def draw(plan: CellPlan) -> Canvas:
    first_n, first_p, second_n, second_p = plan.devices
    fingers = second_n.fingers
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    l_nm = snap(GATE_L)
    half_l = l_nm // 2
    xs = gate_xs(fingers)
    first_x, second_xs = xs[0], xs[1:]

    # first stage, then the output stage with its sources on the outer and every second column
    output = ["VGND" if k % 2 == 0 else "X" for k in range(fingers + 1)]
    strips = [layout.strip(canvas, tech.NFET, first_n.w, GATE_L, [first_x], ["VGND", "AN"]),
              layout.strip(canvas, tech.PFET, first_p.w, GATE_L, [first_x], ["VPWR", "AN"]),
              layout.strip(canvas, tech.NFET, second_n.w, GATE_L, second_xs, output),
              layout.strip(canvas, tech.PFET, second_p.w, GATE_L, second_xs,
                           ["VPWR" if net == "VGND" else net for net in output])]
    layout.rails(canvas, strips)
    nfet_top = max(strips[0].top, strips[2].top)
    pfet_y = strips[1].y0

    # gates through the gap
    contact_y = layout.gap_contact_y(nfet_top, pfet_y)
    contact = rule("licon.1")
    for x, nfet in [(first_x, strips[0])] + [(x, strips[2]) for x in second_xs]:
        canvas.box(LAYER.POLY, x - half_l, nfet.top, x + half_l, pfet_y)
    bar = rule("licon.8a")
    canvas.box(LAYER.POLY, second_xs[0] - half_l, contact_y - bar, second_xs[-1] + half_l, contact_y + contact + bar)

    # input pin over the first gate
    pin_y0, pin_y1 = layout.pin_span()
    gate_contact(canvas, first_x, contact_y, l_nm, "A", (pin_y0, pin_y1))
    half = rule("li.1") // 2
    canvas.pin(plan.port("A"), first_x - half, pin_y0, first_x + half, pin_y1)

    # first stage's output through the gap and over to the output stage's gates
    middle = contact_y + contact // 2
    an_x = strips[0].node("AN")[0]
    layout.li_column(canvas, an_x, strips[0].spans[1][0], strips[1].spans[1][1], "AN")
    gate_contact(canvas, second_xs[0], contact_y, l_nm, "AN", (middle, middle))
    li_jog(canvas, an_x, second_xs[0], middle, "AN")

    # output columns through the gap, joined there
    outputs = strips[2].node("X")
    for x in outputs:
        low = strips[2].spans[strips[2].nodes.index(x)][0]
        high = strips[3].spans[strips[3].nodes.index(x)][1]
        x0, x1 = layout.on_track(x - half, x + half)
        canvas.box(LAYER.LI1, x0, low, x1, high, "X")
        canvas.pin(plan.port("X"), x0, low, x1, high)
    if len(outputs) > 1:
        li_jog(canvas, outputs[0], outputs[-1], middle, "X")
        canvas.pin(plan.port("X"), outputs[0] - half, middle - half, outputs[-1] + half, middle + half)
    return canvas
