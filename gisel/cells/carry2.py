"""Two-bit differential carry stage"""

from gisel import tech
from gisel.cells import carry2_layout
from gisel.cells.plan import VGND, VNB, VPB, VPWR, CellPlan, Clocked, Device, Port
from gisel.tech import GiselError

GATE_L = 0.5
UNIT_W = 0.75

# gates of the true side's input units, in drawing order from the latch outward
TRUE_UNITS = ("CI", "B0", "A0", "B1", "B1", "A1", "A1")
COMPLEMENT_UNITS = tuple(f"{gate}_N" for gate in TRUE_UNITS)

TAIL_FINGERS = 4
CROSS_NFET_FINGERS = 2
CROSS_PFET_W = 0.75
PRECHARGE_LATCH_W = 0.75
PRECHARGE_INNER_W = 0.42

# the buffer's first inverter is skewed to switch early on a falling latch node
FIRST_NFET_W = 0.42
FIRST_PFET_W = 1.5
SECOND_NFET_W = 0.75
SECOND_NFET_FINGERS = 2
SECOND_PFET_W = 0.84

INPUTS = ("A1", "B1", "A0", "B0", "CI", "A1_N", "B1_N", "A0_N", "B0_N", "CI_N", "CLK")
CARRY = "A1&B1 | (A1|B1)&(A0&B0 | A0&CI | B0&CI)"
LEGAL = "(A1 ^ A1_N) & (B1 ^ B1_N) & (A0 ^ A0_N) & (B0 ^ B0_N) & (CI ^ CI_N)"


def nfet(name: str, drain: str, gate: str, source: str, w: float = UNIT_W, fingers: int = 1) -> Device:
    return Device(name, tech.NFET, w, GATE_L, fingers, drain, gate, source, "VNB")


def pfet(name: str, drain: str, gate: str, w: float, fingers: int = 1) -> Device:
    return Device(name, tech.PFET, w, GATE_L, fingers, drain, gate, "VPWR", "VPB")


def side(units: tuple[str, ...], prefix: str, inner: str) -> list[Device]:
    """One input unit per gate, each between the tail node and the side's inner node."""
    return [nfet(f"{prefix}{index}", inner, gate, "T") for index, gate in enumerate(units)]


def devices() -> tuple[Device, ...]:
    found = [nfet("MTAIL", "T", "CLK", "VGND", fingers=TAIL_FINGERS)]

    # input units; the true side discharges XP and so the latch node QN
    found += side(TRUE_UNITS, "MT", "XP")
    found += side(COMPLEMENT_UNITS, "MC", "XN")

    # cross-coupled latch
    found += [nfet("MNQ", "Q", "QN", "XN", fingers=CROSS_NFET_FINGERS),
              nfet("MNQN", "QN", "Q", "XP", fingers=CROSS_NFET_FINGERS),
              pfet("MPQ", "Q", "QN", CROSS_PFET_W),
              pfet("MPQN", "QN", "Q", CROSS_PFET_W)]

    # precharge of the latch and inner nodes
    found += [pfet("MRQ", "Q", "CLK", PRECHARGE_LATCH_W), pfet("MRQN", "QN", "CLK", PRECHARGE_LATCH_W),
              pfet("MRXN", "XN", "CLK", PRECHARGE_INNER_W), pfet("MRXP", "XP", "CLK", PRECHARGE_INNER_W)]

    # output buffers, two inverters on each latch node
    for latch, middle, output in (("Q", "QB", "CO"), ("QN", "QNB", "CO_N")):
        found += [nfet(f"MN{middle}", middle, latch, "VGND", FIRST_NFET_W),
                  pfet(f"MP{middle}", middle, latch, FIRST_PFET_W),
                  nfet(f"MN{output}", output, middle, "VGND", SECOND_NFET_W, SECOND_NFET_FINGERS),
                  pfet(f"MP{output}", output, middle, SECOND_PFET_W)]
    return tuple(found)


def plan(drive: int) -> CellPlan:
    if drive != 1:
        raise GiselError(f"gisel_carry2 has no drive {drive}; the only drive is 1")

    ports = tuple(Port(name, "input", "clock" if name == "CLK" else "signal", "li1") for name in INPUTS)
    ports += (VGND, VNB, VPB, VPWR, Port("CO", "output", "signal", "li1"), Port("CO_N", "output", "signal", "li1"))
    return CellPlan(
        name="gisel_carry2_1",
        family="carry2",
        about="two-bit self-clocked differential carry stage with buffered outputs",
        ports=ports,
        devices=devices(),
        sites=carry2_layout.SITES,
        lef_class="CORE",
        functions={"CO": "IQ", "CO_N": "IQN"},
        draw=carry2_layout.draw,
        clocked=Clocked(clock="CLK", next_state=CARRY, clear="!CLK", outputs={"CO": "IQ", "CO_N": "IQN"}),
        legal=LEGAL,
    )
