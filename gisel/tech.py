"""SKY130 technology for gisel"""

import os
from dataclasses import dataclass

import gdsfactory as gf
from gdsfactory.cross_section import cross_section
from gdsfactory.technology import LayerMap

KIT = "sky130A"
GRID_NM = 5


class GiselError(Exception):
    """A request that gisel refuses, with the reason."""


class LAYER(LayerMap):
    NWELL: gf.typings.Layer = (64, 20)
    NWELL_PIN: gf.typings.Layer = (64, 16)
    NWELL_LABEL: gf.typings.Layer = (64, 5)
    PWELL_PIN: gf.typings.Layer = (122, 16)
    PWELL_LABEL: gf.typings.Layer = (64, 59)
    DIFF: gf.typings.Layer = (65, 20)
    TAP: gf.typings.Layer = (65, 44)
    POLY: gf.typings.Layer = (66, 20)
    LICON1: gf.typings.Layer = (66, 44)
    NPC: gf.typings.Layer = (95, 20)
    NSDM: gf.typings.Layer = (93, 44)
    PSDM: gf.typings.Layer = (94, 20)
    HVI: gf.typings.Layer = (75, 20)
    HVNTM: gf.typings.Layer = (125, 20)
    LI1: gf.typings.Layer = (67, 20)
    LI1_PIN: gf.typings.Layer = (67, 16)
    LI1_LABEL: gf.typings.Layer = (67, 5)
    MCON: gf.typings.Layer = (67, 44)
    MET1: gf.typings.Layer = (68, 20)
    MET1_PIN: gf.typings.Layer = (68, 16)
    MET1_LABEL: gf.typings.Layer = (68, 5)
    VIA: gf.typings.Layer = (68, 44)
    MET2: gf.typings.Layer = (69, 20)
    MET2_PIN: gf.typings.Layer = (69, 16)
    MET2_LABEL: gf.typings.Layer = (69, 5)
    VIA2: gf.typings.Layer = (69, 44)
    MET3: gf.typings.Layer = (70, 20)
    MET3_PIN: gf.typings.Layer = (70, 16)
    MET3_LABEL: gf.typings.Layer = (70, 5)
    VIA3: gf.typings.Layer = (70, 44)
    MET4: gf.typings.Layer = (71, 20)
    MET4_PIN: gf.typings.Layer = (71, 16)
    MET4_LABEL: gf.typings.Layer = (71, 5)
    VIA4: gf.typings.Layer = (71, 44)
    MET5: gf.typings.Layer = (72, 20)
    MET5_PIN: gf.typings.Layer = (72, 16)
    MET5_LABEL: gf.typings.Layer = (72, 5)
    PR_BOUNDARY: gf.typings.Layer = (235, 4)


# pin and label purposes of each routing layer
PIN_LAYERS = {
    "li1": (LAYER.LI1_PIN, LAYER.LI1_LABEL),
    "met1": (LAYER.MET1_PIN, LAYER.MET1_LABEL),
    "met2": (LAYER.MET2_PIN, LAYER.MET2_LABEL),
    "met3": (LAYER.MET3_PIN, LAYER.MET3_LABEL),
    "met4": (LAYER.MET4_PIN, LAYER.MET4_LABEL),
    "met5": (LAYER.MET5_PIN, LAYER.MET5_LABEL),
    "nwell": (LAYER.NWELL_PIN, LAYER.NWELL_LABEL),
    "pwell": (LAYER.PWELL_PIN, LAYER.PWELL_LABEL),
}


UNITS = ("um", "um2")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    about: str
    unit: str = "um"

    def __post_init__(self):
        if self.unit not in UNITS:
            raise GiselError(f"rule {self.name} has an unknown unit '{self.unit}'; units are {', '.join(UNITS)}")

    @property
    def um(self) -> float:
        """A length rule in um; an area rule is refused."""
        if self.unit != "um":
            raise GiselError(f"rule {self.name} is an area in {self.unit}, not a length")
        return self.value

    @property
    def nm(self) -> int:
        return round(self.um * 1000)

    @property
    def um2(self) -> float:
        """An area rule in um2; a length rule is refused."""
        if self.unit != "um2":
            raise GiselError(f"rule {self.name} is a length in {self.unit}, not an area")
        return self.value


# design rules that the generators use, by the kit's rule names
RULES = {
    rule.name: rule
    for rule in (
        Rule("poly.1a", 0.15, "poly width"),
        Rule("poly.2", 0.21, "poly spacing"),
        Rule("poly.4", 0.075, "poly spacing to diffusion"),
        Rule("poly.7", 0.25, "diffusion extension past a gate"),
        Rule("poly.8", 0.13, "poly extension past diffusion (gate end cap)"),
        Rule("poly.13", 0.50, "thick-oxide gate length"),
        Rule("difftap.1", 0.15, "diffusion or tap width"),
        Rule("difftap.2", 0.42, "transistor width"),
        Rule("difftap.3", 0.27, "diffusion or tap spacing"),
        Rule("difftap.14", 0.29, "thick-oxide diffusion width"),
        Rule("difftap.15a", 0.30, "thick-oxide diffusion spacing"),
        Rule("difftap.15b", 0.37, "thick-oxide n-diffusion to p-tap spacing"),
        Rule("difftap.17", 0.33, "n-well enclosure of thick-oxide p-diffusion"),
        Rule("difftap.19", 0.33, "n-well enclosure of thick-oxide n-tap"),
        Rule("difftap.22", 0.18, "hvi enclosure of thick-oxide diffusion or tap"),
        Rule("licon.1", 0.17, "licon width and length"),
        Rule("licon.2", 0.17, "licon spacing"),
        Rule("licon.5a", 0.04, "diffusion enclosure of licon"),
        Rule("licon.5c", 0.06, "diffusion enclosure of licon on two opposite sides"),
        Rule("licon.7", 0.12, "tap enclosure of licon on two opposite sides"),
        Rule("licon.8", 0.05, "poly enclosure of licon"),
        Rule("licon.8a", 0.08, "poly enclosure of licon on two opposite sides"),
        Rule("licon.9", 0.235, "poly licon spacing to p-diffusion (with psdm.5a)"),
        Rule("licon.11", 0.055, "diffusion licon spacing to gate"),
        Rule("licon.14", 0.19, "poly licon spacing to diffusion"),
        Rule("npc.1", 0.27, "npc width"),
        Rule("licon.15", 0.10, "npc enclosure of poly licon"),
        Rule("licon.4", 0.09, "diffusion licon spacing to npc"),
        Rule("li.1", 0.17, "li1 width"),
        Rule("li.3", 0.17, "li1 spacing"),
        Rule("li.5", 0.08, "li1 enclosure of licon on two adjacent edges"),
        Rule("li.6", 0.0561, "li1 area", "um2"),
        Rule("ct.1", 0.17, "mcon width and length"),
        Rule("ct.2", 0.19, "mcon spacing"),
        Rule("m1.1", 0.14, "met1 width"),
        Rule("m1.2", 0.14, "met1 spacing"),
        Rule("m1.4", 0.03, "met1 enclosure of mcon"),
        Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges"),
        Rule("m1.6", 0.083, "met1 area", "um2"),
        Rule("m2.1", 0.14, "met2 width"),
        Rule("m2.2", 0.14, "met2 spacing"),
        Rule("nwell.1", 0.84, "n-well width"),
        Rule("nwell.2a", 1.27, "n-well spacing"),
        Rule("hvi.1", 0.60, "hvi width"),
        Rule("hvi.2a", 0.70, "hvi spacing"),
        Rule("hvntm.1", 0.70, "hvntm width"),
        Rule("hvntm.2", 0.70, "hvntm spacing"),
        Rule("hvntm.3", 0.185, "hvntm enclosure of thick-oxide n-diffusion"),
        Rule("hvntm.6a", 0.185, "hvntm spacing to p-tap"),
        Rule("nsdm.1", 0.38, "nsdm spacing"),
        Rule("nsdm.2", 0.38, "nsdm width"),
        Rule("psdm.1", 0.38, "psdm spacing"),
        Rule("psdm.2", 0.38, "psdm width"),
        Rule("psd.5a", 0.125, "psdm or nsdm enclosure of diffusion or tap"),
        Rule("LU.2", 15.0, "n-diffusion to a p-tap contact"),
        Rule("LU.3", 15.0, "p-diffusion to an n-tap contact"),
    )
}

# device models, by the kit's names
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MODELS = (NFET, PFET)


def rule(name: str) -> int:
    """Return a rule value in nm."""
    return RULES[name].nm


def check_kit(kit: str | None = None) -> str:
    """Refuse any process kit but sky130A."""
    kit = kit or os.environ.get("PDK") or KIT
    if kit != KIT:
        raise GiselError(f"gisel draws only for the {KIT} kit, not '{kit}'")
    return kit


# routing cross-sections
def wire(layer: gf.typings.Layer, width_rule: str):
    """Cross-section factory for a wire of `layer`, at least as wide as its width rule."""

    def factory(width: float | None = None) -> gf.CrossSection:
        minimum = RULES[width_rule]
        width = minimum.um if width is None else width
        if round(width * 1000) < minimum.nm:
            raise GiselError(f"a wire of {width} um is narrower than {minimum.name} ({minimum.um} um)")
        return cross_section(width=width, layer=layer, port_types=("electrical",) * 2, radius=None,
                             radius_min=None)

    return factory


CROSS_SECTIONS = {
    "poly": wire(LAYER.POLY, "poly.1a"),
    "li1": wire(LAYER.LI1, "li.1"),
    "met1": wire(LAYER.MET1, "m1.1"),
    "met2": wire(LAYER.MET2, "m2.1"),
}

PDK = gf.Pdk(name="gisel_sky130", layers=LAYER, cross_sections=CROSS_SECTIONS)


def activate() -> gf.Pdk:
    """Make gisel's layer map and cross-sections the active gdsfactory PDK."""
    PDK.activate()
    return PDK


# routing layers for the technology LEF
LEF_DATABASE_UNITS = 1000
WELL_LAYERS = ("nwell", "pwell")


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    width: str
    spacing: str
    area: str
    wide_spacing: str | None
    thickness_um: float
    sheet_ohms: float
    area_cap_af_um2: float
    edge_cap_af_um: float


@dataclass(frozen=True)
class CutLayer:
    name: str
    below: str
    above: str
    via: str
    width: str
    spacing: str
    below_enclosure: tuple[str, str]
    above_enclosure: tuple[str, str]
    ohms: float


# rules of the upper layers, by the names of the kit's DRC deck
RULES.update({
    rule.name: rule
    for rule in (
        Rule("ct.4", 0.0, "li1 enclosure of mcon"),
        Rule("m1.3ab", 0.28, "met1 spacing to met1 wider than 3 um"),
        Rule("via.1a", 0.15, "via width and length"),
        Rule("via.2", 0.17, "via spacing"),
        Rule("via.4a", 0.055, "met1 enclosure of via"),
        Rule("via.5a", 0.085, "met1 enclosure of via on one of two adjacent sides"),
        Rule("m2.3ab", 0.28, "met2 spacing to met2 wider than 3 um"),
        Rule("m2.4", 0.055, "met2 enclosure of via"),
        Rule("m2.5", 0.085, "met2 enclosure of via on one of two adjacent sides"),
        Rule("m2.6", 0.0676, "met2 area", "um2"),
        Rule("via2.1a", 0.20, "via2 width and length"),
        Rule("via2.2", 0.20, "via2 spacing"),
        Rule("via2.4", 0.04, "met2 enclosure of via2"),
        Rule("via2.5", 0.085, "met2 enclosure of via2 on one of two adjacent sides"),
        Rule("m3.1", 0.30, "met3 width"),
        Rule("m3.2", 0.30, "met3 spacing"),
        Rule("m3.3cd", 0.40, "met3 spacing to met3 wider than 3 um"),
        Rule("m3.4", 0.065, "met3 enclosure of via2"),
        Rule("m3.6", 0.24, "met3 area", "um2"),
        Rule("via3.1", 0.20, "via3 width and length"),
        Rule("via3.2", 0.20, "via3 spacing"),
        Rule("via3.4", 0.06, "met3 enclosure of via3"),
        Rule("via3.5", 0.09, "met3 enclosure of via3 on one of two adjacent sides"),
        Rule("m4.1", 0.30, "met4 width"),
        Rule("m4.2", 0.30, "met4 spacing"),
        Rule("m4.3", 0.065, "met4 enclosure of via3"),
        Rule("m4.4a", 0.24, "met4 area", "um2"),
        Rule("m4.5ab", 0.40, "met4 spacing to met4 wider than 3 um"),
        Rule("via4.1", 0.80, "via4 width and length"),
        Rule("via4.2", 0.80, "via4 spacing"),
        Rule("via4.4", 0.19, "met4 enclosure of via4"),
        Rule("m5.1", 1.60, "met5 width"),
        Rule("m5.2", 1.60, "met5 spacing"),
        Rule("m5.3", 0.31, "met5 enclosure of via4"),
        Rule("m5.4", 4.0, "met5 area", "um2"),
    )
})

# Width above which the wide-metal spacing rules apply.
WIDE_METAL_UM = 3.0

# li1 to met5, bottom up; thickness, sheet resistance and capacitance to
# substrate at nominal corner
ROUTING_LAYERS = (
    RoutingLayer("li1", "li.1", "li.3", "li.6", None, 0.10, 12.8, 36.9866, 40.697),
    RoutingLayer("met1", "m1.1", "m1.2", "m1.6", "m1.3ab", 0.35, 0.125, 25.7784, 40.567),
    RoutingLayer("met2", "m2.1", "m2.2", "m2.6", "m2.3ab", 0.35, 0.125, 16.9423, 37.759),
    RoutingLayer("met3", "m3.1", "m3.2", "m3.6", "m3.3cd", 0.80, 0.047, 12.3729, 40.989),
    RoutingLayer("met4", "m4.1", "m4.2", "m4.4a", "m4.5ab", 0.80, 0.047, 8.41537, 36.676),
    RoutingLayer("met5", "m5.1", "m5.2", "m5.4", None, 1.20, 0.0285, 6.32063, 38.851),
)

# mcon to via4, bottom up; enclosures as (all sides, one of two adjacent sides),
# resistance per cut
CUT_LAYERS = (
    CutLayer("mcon", "li1", "met1", "L1M1", "ct.1", "ct.2",
             ("ct.4", "ct.4"), ("m1.4", "m1.5"), 9.30),
    CutLayer("via", "met1", "met2", "M1M2", "via.1a", "via.2",
             ("via.4a", "via.5a"), ("m2.4", "m2.5"), 4.50),
    CutLayer("via2", "met2", "met3", "M2M3", "via2.1a", "via2.2",
             ("via2.4", "via2.5"), ("m3.4", "m3.4"), 3.41),
    CutLayer("via3", "met3", "met4", "M3M4", "via3.1", "via3.2",
             ("via3.4", "via3.5"), ("m4.3", "m4.3"), 3.41),
    CutLayer("via4", "met4", "met5", "M4M5", "via4.1", "via4.2",
             ("via4.4", "via4.4"), ("m5.3", "m5.3"), 0.38),
)


@dataclass(frozen=True)
class AntennaRule:
    name: str
    layer: str
    ratio: float
    diode_factor: float
    diode_bonus: float

    def allowed(self, diode_um2: float) -> float:
        """Largest etched area over gate area with `diode_um2` of diode on the net."""
        if diode_um2 <= DIODE_CREDIT_UM2[0]:
            return self.ratio
        return self.ratio + self.diode_bonus + self.diode_factor * diode_um2


# The kit's technology LEF gives no diode credit up to 0.0125 um2 and the full
# credit from 0.0225 um2; its PWL tables break at these diode areas.
DIODE_CREDIT_UM2 = (0.0125, 0.0225)
DIODE_PWL_UM2 = (0.0, *DIODE_CREDIT_UM2, 22.5)
ANTENNA_MODEL = "OXIDE1"

# antenna ratios (SKY130 design rules, Antenna Rules, Table Ig): perimeter area
# of li1 and the metals, bottom area of the cuts, each over the gate area
ANTENNA_RULES = {
    rule.layer: rule
    for rule in (
        AntennaRule("ar.li.1", "li1", 75, 450, 0),
        AntennaRule("ar.mcon.1", "mcon", 3, 18, 0),
        AntennaRule("ar.met1.1", "met1", 400, 400, 2200),
        AntennaRule("ar.via.1", "via", 6, 36, 0),
        AntennaRule("ar.met2.1", "met2", 400, 400, 2200),
        AntennaRule("ar.via2.1", "via2", 6, 36, 0),
        AntennaRule("ar.met3.1", "met3", 400, 400, 2200),
        AntennaRule("ar.via3.1", "via3", 6, 36, 0),
        AntennaRule("ar.met4.1", "met4", 400, 400, 2200),
        AntennaRule("ar.via4.1", "via4", 6, 36, 0),
        AntennaRule("ar.met5.1", "met5", 400, 400, 2200),
    )
}
