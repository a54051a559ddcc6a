"""Cell LEF writer"""

import klayout.db as kdb

from gisel import template
from gisel.cells.plan import Canvas, CellPlan, Port
from gisel.device import um
from gisel.tech import GiselError
from gisel.views import header

OBSTRUCTION_LAYERS = ("li1", "met1", "met2")


def region(rects) -> kdb.Region:
    result = kdb.Region()
    for x0, y0, x1, y1 in rects:
        result.insert(kdb.Box(x0, y0, x1, y1))
    result.merge()
    return result


def rect_lines(layer: str, boxes: kdb.Region, indent: str) -> list[str]:
    lines = [f"{indent}LAYER {layer} ;"]
    pieces = boxes.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    for box in sorted((polygon.bbox() for polygon in pieces.each()), key=lambda item: (item.bottom, item.left)):
        lines.append(f"{indent}  RECT {um(box.left):.3f} {um(box.bottom):.3f} {um(box.right):.3f} {um(box.top):.3f} ;")
    return lines


def obstructions(canvas: Canvas) -> dict[str, kdb.Region]:
    """Routing metal and keepouts that no pin covers, merged per layer."""
    result = {}
    for layer in OBSTRUCTION_LAYERS:
        drawn = [shape.rect for shape in canvas.shapes + canvas.keepouts if shape.layer == layer]
        pins = [shape.rect for shapes in canvas.pins.values() for shape in shapes if shape.layer == layer]
        rest = region(drawn) - region(pins)
        if not rest.is_empty():
            result[layer] = rest
    return result


def antenna_lines(plan: CellPlan, canvas: Canvas, port: Port) -> list[str]:
    """Gate and diffusion area that a signal pin reaches, for the router's antenna check."""
    if port.use not in ("signal", "clock"):
        return []
    gate = plan.gate_area(port.name)
    diffusion = canvas.diffusion_area(port.name)
    if port.direction == "input" and gate <= 0:
        raise GiselError(f"{plan.name}: input {port.name} reaches no gate")
    if port.direction == "output" and diffusion <= 0:
        raise GiselError(f"{plan.name}: output {port.name} reaches no diffusion")
    lines = []
    if gate > 0:
        lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
    if diffusion > 0:
        lines.append(f"    ANTENNADIFFAREA {diffusion:.6f} ;")
    return lines


def macro(plan: CellPlan, canvas: Canvas) -> str:
    site = template.frame(plan.rows).site
    lines = [
        header("#"),
        "VERSION 5.7 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"MACRO {plan.name}",
        f"  CLASS {plan.lef_class} ;",
        f"  FOREIGN {plan.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {plan.width:.3f} BY {site.height:.3f} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {site.name} ;",
    ]

    # write pins in port order
    for port in plan.ports:
        lines.append(f"  PIN {port.name}")
        lines += antenna_lines(plan, canvas, port)
        lines += [f"    DIRECTION {port.direction.upper()} ;", f"    USE {port.use.upper()} ;"]
        if port.use in ("power", "ground") and port.layer == "met1":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines += rect_lines(port.layer, region(shape.rect for shape in canvas.pins[port.name]), "      ")
        lines += ["    END", f"  END {port.name}"]

    # write obstructions
    blocked = obstructions(canvas)
    if blocked:
        lines.append("  OBS")
        for layer, boxes in blocked.items():
            lines += rect_lines(layer, boxes, "    ")
        lines.append("  END")
    lines += [f"END {plan.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
