"""Verilog model writer"""

from gisel.cells.plan import CellPlan
from gisel.tech import GiselError
from gisel.views import header

SUPPLY_USES = ("power", "ground")


def expression(function: str) -> str:
    """Turn a Liberty function (!, &, |, ^) into a Verilog expression."""
    allowed = set("!&|^() _") | set("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789")
    if not set(function) <= allowed:
        raise GiselError(f"function '{function}' holds characters that gisel cannot write")
    return function.replace("!", "~")


def model(plan: CellPlan) -> str:
    signals = [port for port in plan.ports if port.use not in SUPPLY_USES]
    supplies = [port for port in plan.ports if port.use in SUPPLY_USES]
    lines = [header("//"), "", "`timescale 1ns / 1ps", "", "`celldefine", f"module {plan.name} ("]
    if signals:
        lines.append(",\n".join(f"    {port.direction} {port.name}" for port in signals))
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        prefix = "    , " if signals else "    "
        lines.append(prefix + ", ".join(f"inout {port.name}" for port in supplies))
        lines.append("`endif")
    lines.append(");")
    for output, function in plan.functions.items():
        lines.append(f"    assign {output} = {expression(function)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
