"""Schematic netlist writer"""

from gisel.cells.plan import CellPlan
from gisel.views import header


def device_lines(plan: CellPlan) -> list[str]:
    """One instance per finger, as the layout draws them."""
    lines = []
    for device in plan.devices:
        for finger in range(device.fingers):
            name = f"X{device.name}{finger}"
            nets = f"{device.drain} {device.gate} {device.source} {device.body}"
            lines.append(f"{name} {nets} {device.model} w={device.w:g} l={device.l:g}")
    return lines


def schematic(plan: CellPlan) -> str:
    ports = " ".join(port.name for port in plan.ports)
    lines = [header("*"), "", f".subckt {plan.name} {ports}"]
    lines += device_lines(plan)
    lines += [f".ends {plan.name}", ""]
    return "\n".join(lines)
