"""Tie-high and tie-low cells"""

from gisel import tech, template
from gisel.cells import layout
from gisel.cells.layout import gate_contact, li_column, li_jog, track_y, wire
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

GATE_L = 0.5
NFET_W = 0.42
PFET_W = 0.84

# each device's gate is held by the other's drain, so the output never meets a rail directly
KINDS = {
    "tiehi": {"output": "HI", "function": "1", "nfet_drain": "LN", "pfet_drain": "HI"},
    "tielo": {"output": "LO", "function": "0", "nfet_drain": "LO", "pfet_drain": "HN"},
}

# met1 path from the nfet drain to the pfet gate: out along track 2, up the left edge, back along track 7
DRAIN_TRACK = 2
GATE_TRACK = 7
RISER_SITE = 0
OUTPUT_TRACKS = (1, 3)


def plan(kind: str, drive: int) -> CellPlan:
    if drive != 1:
        raise GiselError(f"gisel_{kind} has no drive {drive}; the only drive is 1")
    nets = KINDS[kind]
    nfet_drain, pfet_drain = nets["nfet_drain"], nets["pfet_drain"]
    devices = (Device("MN", tech.NFET, NFET_W, GATE_L, 1, nfet_drain, pfet_drain, "VGND", "VNB"),
               Device("MP", tech.PFET, PFET_W, GATE_L, 1, pfet_drain, nfet_drain, "VPWR", "VPB"))
    l_nm = snap(GATE_L)
    x = layout.site_x(layout.first_gate_site(l_nm))
    output = Port(nets["output"], "output", "signal", "li1")
    return CellPlan(
        name=f"gisel_{kind}_{drive}",
        family=kind,
        about=f"tie {'high' if kind == 'tiehi' else 'low'}",
        ports=(output, VGND, VNB, VPB, VPWR),
        devices=devices,
        sites=layout.sites_to(layout.right_edge(x, l_nm)),
        lef_class="CORE",
        functions={nets["output"]: nets["function"]},
        draw=draw,
    )


def tiehi(drive: int) -> CellPlan:
    return plan("tiehi", drive)


def tielo(drive: int) -> CellPlan:
    return plan("tielo", drive)


def draw(plan: CellPlan) -> Canvas:
    nfet_device, pfet_device = plan.devices
    nfet_drain, pfet_drain = nfet_device.drain, pfet_device.drain
    output = plan.outputs[0].name
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    l_nm = snap(GATE_L)
    half_l = l_nm // 2
    x = layout.site_x(layout.first_gate_site(l_nm))
    nfet = layout.strip(canvas, tech.NFET, nfet_device.w, GATE_L, [x], ["VGND", nfet_drain])
    pfet = layout.strip(canvas, tech.PFET, pfet_device.w, GATE_L, [x], ["VPWR", pfet_drain])
    layout.rails(canvas, [nfet, pfet])
    drain_x = nfet.nodes[1]
    contact = rule("licon.1")
    half = rule("li.1") // 2

    # nfet gate: contact in the gap, its pad clear of the nfet drain column where that column is an output
    low = layout.gap_contact_y(nfet.top, pfet.y0)
    clear = track_y(OUTPUT_TRACKS[-1]) + half + rule("li.3") + rule("li.5")
    contact_y = max(low, clear) - max(low, clear) % tech.GRID_NM
    canvas.box(LAYER.POLY, x - half_l, nfet.top, x + half_l, contact_y + contact + rule("licon.8a"))
    if contact_y + contact + rule("licon.8a") + rule("poly.2") > pfet.y0 - rule("poly.8"):
        raise GiselError(f"{plan.name}: the split gates meet in the gap")
    middle = contact_y + contact // 2
    gate_contact(canvas, x, contact_y, l_nm, pfet_drain, (middle, middle))

    # pfet drain down through the gap to the nfet gate
    top = pfet.spans[1][1]
    x0, x1 = layout.on_track(drain_x - half, drain_x + half)
    canvas.box(LAYER.LI1, x0, middle - half, x1, top, pfet_drain)
    li_jog(canvas, x, drain_x, middle, pfet_drain)

    # pfet gate: contact above the pfet, its pad run down over the gate to the met1 track
    top_y = pfet.top + rule("licon.9")
    canvas.box(LAYER.POLY, x - half_l, pfet.top, x + half_l, top_y + contact + rule("licon.8a"))
    gate_contact(canvas, x, top_y, l_nm, nfet_drain, (track_y(GATE_TRACK) - rule("ct.1") // 2, top_y))
    rail = snap(template.ROW_HEIGHT) - snap(template.LI1_RAIL_WIDTH) // 2
    if top_y + contact + rule("li.5") + rule("li.3") > rail:
        raise GiselError(f"{plan.name}: the pfet gate contact meets the VPWR rail")

    # nfet drain to the pfet gate in met1
    riser = layout.site_x(RISER_SITE)
    wire(canvas, nfet_drain, DRAIN_TRACK, [drain_x], reach=riser)
    wire(canvas, nfet_drain, GATE_TRACK, [x], reach=riser)
    layout.riser(canvas, nfet_drain, riser, DRAIN_TRACK, GATE_TRACK)

    # output pin on whichever drain column is the output
    if output == pfet_drain:
        canvas.pin(plan.port(output), x0, middle - half, x1, top)
    else:
        low_pin = track_y(OUTPUT_TRACKS[0]) - half
        high_pin = track_y(OUTPUT_TRACKS[-1]) + half
        li_column(canvas, drain_x, low_pin, high_pin, output)
        canvas.box(LAYER.LI1, x0, low_pin, x1, high_pin, output)
        canvas.pin(plan.port(output), x0, low_pin, x1, high_pin)
    return canvas
