"""Cell plans of the library"""

import re

from gisel.cells import buf, carry2, fa, fill, inv, nand2, tap, tie
from gisel.cells.plan import CellPlan
from gisel.tech import GiselError

FAMILIES = {"carry2": carry2.plan, "fa": fa.plan, "inv": inv.plan, "nand2": nand2.plan, "buf": buf.plan,
            "tiehi": tie.tiehi, "tielo": tie.tielo, "tap": tap.plan, "fill": fill.plan}
CELLS = ("gisel_carry2_1", "gisel_fa_1", "gisel_inv_1", "gisel_inv_2", "gisel_inv_4", "gisel_nand2_1", "gisel_nand2_2",
         "gisel_buf_1", "gisel_buf_2", "gisel_buf_4", "gisel_tiehi_1", "gisel_tielo_1", "gisel_tap_1", "gisel_fill_1",
         "gisel_fill_2", "gisel_fill_4")


def get(name: str) -> CellPlan:
    """Return the plan of cell `name`, such as gisel_inv_2."""
    match = re.fullmatch(r"gisel_([a-z0-9]+)_(\d+)", name)
    if not match or match.group(1) not in FAMILIES:
        raise GiselError(f"unknown cell '{name}'; cells are {', '.join(CELLS)}")
    return FAMILIES[match.group(1)](int(match.group(2)))


def all_plans() -> list[CellPlan]:
    return [get(name) for name in CELLS]
