"""Inverter family"""

from gisel import device, tech, template
from gisel.cells.layout import first_gate_site, gap_contact_y, on_track, pin_span, site_x
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, Device, Port, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError, rule

DRIVES = {1: 1, 2: 2, 4: 4}
NFET_W = 0.75
PFET_W = 1.5
GATE_L = 0.5


def plan(drive: int) -> CellPlan:
    if drive not in DRIVES:
        raise GiselError(f"gisel_inv has no drive {drive}; drives are {', '.join(map(str, DRIVES))}")
    fingers = DRIVES[drive]
    nfet = Device("MN", tech.NFET, NFET_W, GATE_L, fingers, "Y", "A", "VGND", "VNB")
    pfet = Device("MP", tech.PFET, PFET_W, GATE_L, fingers, "Y", "A", "VPWR", "VPB")
    ports = (Port("A", "input", "signal", "li1"), VGND, VNB, VPB, VPWR, Port("Y", "output", "signal", "li1"))
    left = first_gate_x(nfet)
    drawn = device.mos(nfet.model, nfet.w, nfet.l, nfet.fingers)
    sites = template.sites_for(device.um(left + drawn.width_nm + snap(template.DIFF_KEEPOUT)))
    return CellPlan(
        name=f"gisel_inv_{drive}",
        family="inv",
        about=f"inverter, drive {drive}",
        ports=ports,
        devices=(nfet, pfet),
        sites=sites,
        lef_class="CORE",
        functions={"Y": "!A"},
        draw=draw,
        drive=drive,
    )


def first_gate_x(nfet: Device) -> int:
    """Left edge of the diffusion, placed so that the first gate is centred on a site."""
    drawn = device.mos(nfet.model, nfet.w, nfet.l, nfet.fingers)
    return site_x(first_gate_site(drawn.l_nm)) - sum(drawn.gates[0]) // 2


def draw(plan: CellPlan) -> Canvas:
    nfet_plan, pfet_plan = plan.devices
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)

    # place the device pair
    x = first_gate_x(nfet_plan)
    nfet = device.mos(nfet_plan.model, nfet_plan.w, nfet_plan.l, nfet_plan.fingers)
    pfet = device.mos(pfet_plan.model, pfet_plan.w, pfet_plan.l, pfet_plan.fingers)
    nfet_y = snap(template.NFET_DIFF_Y[0])
    pfet_y = snap(template.PFET_DIFF_Y[0])
    if nfet.w_nm > snap(template.NFET_FINGER_MAX) or pfet.w_nm > snap(template.PFET_FINGER_MAX):
        raise GiselError(f"{plan.name}: finger wider than the template's device rows")
    canvas.place(nfet, x, nfet_y, {"S": nfet_plan.source, "D": nfet_plan.drain})
    canvas.place(pfet, x, pfet_y, {"S": pfet_plan.source, "D": pfet_plan.drain})
    nfet_top = nfet_y + nfet.w_nm
    height = snap(template.ROW_HEIGHT)

    # join the gates through the gap between the device rows
    for x0, x1 in nfet.gates:
        canvas.box(LAYER.POLY, x + x0, nfet_top, x + x1, pfet_y)
    contact = rule("licon.1")
    contact_y = gap_contact_y(nfet_top, pfet_y)
    if nfet.fingers > 1:
        bar = rule("licon.8")
        canvas.box(LAYER.POLY, x + nfet.gates[0][0], contact_y - bar, x + nfet.gates[-1][1],
                   contact_y + contact + bar)

    # contact the first gate
    gate_centre = x + sum(nfet.gates[0]) // 2
    half = contact // 2
    canvas.box(LAYER.LICON1, gate_centre - half, contact_y, gate_centre + half, contact_y + contact)
    npc = rule("licon.15")
    canvas.box(LAYER.NPC, gate_centre - half - npc, contact_y - npc, gate_centre + half + npc,
               contact_y + contact + npc)
    pin_y0, pin_y1 = pin_span()
    canvas.box(LAYER.LI1, gate_centre - half, pin_y0, gate_centre + half, pin_y1, "A")
    canvas.pin(plan.port("A"), gate_centre - half, pin_y0, gate_centre + half, pin_y1)

    # tie sources to the rails
    li_half = snap(template.LI1_RAIL_WIDTH) // 2
    for column in nfet.columns:
        if column.terminal == "S":
            canvas.box(LAYER.LI1, x + column.x0, -li_half, x + column.x1, nfet_y + column.li_y[1], "VGND")
    for column in pfet.columns:
        if column.terminal == "S":
            canvas.box(LAYER.LI1, x + column.x0, pfet_y + column.li_y[0], x + column.x1, height + li_half, "VPWR")

    # join the drains into the output
    drains = [column for column in nfet.columns if column.terminal == "D"]
    drain_y0 = min(pin_y0, nfet_y + drains[0].li_y[0])
    drain_y1 = max(pin_y1, pfet_y + pfet.columns[1].li_y[1])
    for column in drains:
        x0, x1 = on_track(x + column.x0, x + column.x1)
        canvas.box(LAYER.LI1, x0, drain_y0, x1, drain_y1, "Y")
        canvas.pin(plan.port("Y"), x0, drain_y0, x1, drain_y1)
    if len(drains) > 1:
        canvas.box(LAYER.LI1, x + drains[0].x0, contact_y, x + drains[-1].x1, contact_y + contact, "Y")
        canvas.pin(plan.port("Y"), x + drains[0].x0, contact_y, x + drains[-1].x1, contact_y + contact)
    return canvas
