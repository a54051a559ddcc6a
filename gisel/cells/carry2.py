"""Two-bit differential carry stage, second form: footed tail with an EN pin, drawn double height"""

from gisel import tech
from gisel.cells import carry2_layout
from gisel.cells.plan import VGND, VNB, VPB, VPWR, CellPlan, Clocked, Device, Port
from gisel.tech import GiselError

GATE_L = 0.5
UNIT_W = 0.75

# gates of the true side's input units, in drawing order from the latch outward
TRUE_UNITS = ("CI", "B0", "A0", "B1", "B1", "A1", "A1")
COMPLEMENT_UNITS = tuple(f"{gate}_N" for gate in TRUE_UNITS)

# each side's half of the footed tail: upper tail fingers on EN, each in series with a foot finger on CLK
TAIL_PAIRS = 8
TAIL_W = UNIT_W
CROSS_NFET_FINGERS = 4
CROSS_PFET_W = 1.0
PRECHARGE_LATCH_W = 1.0
PRECHARGE_INNER_W = 0.42

# The buffer's first inverter is skewed to switch early on a falling latch node, but not so far that
# it passes the dip of the losing latch node, which the cross-coupled pfets pull back up, to the
# losing output.
FIRST_NFET_W = 0.75
FIRST_PFET_W = 0.84
FIRST_PFET_FINGERS = 3
SECOND_NFET_W = 0.75
SECOND_NFET_FINGERS = 4
SECOND_PFET_W = 0.84

INPUTS = ("A1", "B1", "A0", "B0", "CI", "A1_N", "B1_N", "A0_N", "B0_N", "CI_N", "CLK", "EN")
CLOCKS = ("CLK", "EN")
CARRY = "A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI)"
LEGAL = "(A1 ^ A1_N) & (B1 ^ B1_N) & (A0 ^ A0_N) & (B0 ^ B0_N) & (CI ^ CI_N)"

# the nets of each side, with the units that each side's nets take
SIDES = {name: {**nets, "units": TRUE_UNITS if name == "true" else COMPLEMENT_UNITS}
         for name, nets in carry2_layout.SIDE_NETS.items()}


def nfet(name: str, drain: str, gate: str, source: str, w: float = UNIT_W, fingers: int = 1) -> Device:
    return Device(name, tech.NFET, w, GATE_L, fingers, drain, gate, source, "VNB")


def pfet(name: str, drain: str, gate: str, w: float, fingers: int = 1) -> Device:
    return Device(name, tech.PFET, w, GATE_L, fingers, drain, gate, "VPWR", "VPB")


def side(name: str) -> list[Device]:
    """The devices of one side: units and tail named with the side's key, the rest after the side's nets."""
    nets = SIDES[name]
    key, inner, latch, other = nets["key"], nets["inner"], nets["latch"], nets["other"]
    middle, out = nets["middle"], nets["out"]

    # input units between the tail node and the inner node
    found = [nfet(f"M{key}{index}", inner, gate, "T") for index, gate in enumerate(nets["units"])]

    # this side's half of the footed tail: each upper finger and its foot share a node with no contact
    for index in range(TAIL_PAIRS):
        foot = f"F{key}{index}"
        found += [nfet(f"MU{key}{index}", "T", "EN", foot, TAIL_W), nfet(f"MF{key}{index}", foot, "CLK", "VGND", TAIL_W)]

    # this side's half of the cross-coupled latch, and the precharge of its latch and inner nodes
    found += [nfet(f"MN{latch}", latch, other, inner, fingers=CROSS_NFET_FINGERS),
              pfet(f"MP{latch}", latch, other, CROSS_PFET_W),
              pfet(f"MR{latch}", latch, "CLK", PRECHARGE_LATCH_W),
              pfet(f"MR{inner}", inner, "CLK", PRECHARGE_INNER_W)]

    # the output buffer, two inverters on the latch node
    found += [nfet(f"MN{middle}", middle, latch, "VGND", FIRST_NFET_W),
              pfet(f"MP{middle}", middle, latch, FIRST_PFET_W, FIRST_PFET_FINGERS),
              nfet(f"MN{out}", out, middle, "VGND", SECOND_NFET_W, SECOND_NFET_FINGERS),
              pfet(f"MP{out}", out, middle, SECOND_PFET_W)]
    return found


def devices() -> tuple[Device, ...]:
    return tuple(side("true") + side("complement"))


def plan(drive: int) -> CellPlan:
    if drive != 1:
        raise GiselError(f"gisel_carry2 has no drive {drive}; the only drive is 1")

    ports = tuple(Port(name, "input", "clock" if name in CLOCKS else "signal", "li1") for name in INPUTS)
    ports += (VGND, VNB, VPB, VPWR, Port("CO", "output", "signal", "li1"), Port("CO_N", "output", "signal", "li1"))
    return CellPlan(
        name="gisel_carry2_1",
        family="carry2",
        about="two-bit self-clocked differential carry stage with a footed tail and buffered outputs",
        ports=ports,
        devices=devices(),
        sites=carry2_layout.SITES,
        lef_class="CORE",
        functions={"CO": "IQ", "CO_N": "IQN"},
        draw=carry2_layout.draw,
        clocked=Clocked(clock="CLK", next_state=CARRY, clear="!CLK", outputs={"CO": "IQ", "CO_N": "IQN"},
                        enable="EN"),
        legal=LEGAL,
        rows=2,
    )
