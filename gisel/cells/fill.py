"""Row fill"""

from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, draw_row, draw_well_pins
from gisel.tech import GiselError

DRIVES = (1, 2, 4)


def plan(drive: int) -> CellPlan:
    if drive not in DRIVES:
        raise GiselError(f"gisel_fill has no width {drive}; widths are {', '.join(map(str, DRIVES))} sites")
    return CellPlan(
        name=f"gisel_fill_{drive}",
        family="fill",
        about=f"fill of {drive} site{'s' if drive > 1 else ''} carrying n-well, hvi, hvntm and implants",
        ports=(VGND, VNB, VPB, VPWR),
        devices=(),
        sites=drive,
        lef_class="CORE SPACER",
        functions={},
        draw=draw,
    )


def draw(plan: CellPlan) -> Canvas:
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas)
    return canvas
