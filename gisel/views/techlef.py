"""Technology LEF, site LEF and tracks"""

from gisel import tech, template
from gisel.tech import GiselError
from gisel.views import header

LEF_VERSION = "5.8"
NM_PER_UM = 1000


def number(value: float) -> str:
    return f"{round(value, 6):g}"


def microns(nm: int) -> str:
    return number(nm / NM_PER_UM)


def attofarads(value: float) -> str:
    """Capacitance in aF, written in the LEF unit of pF."""
    return f"{value:g}E-6"


def rect(half_x: int, half_y: int) -> str:
    return (f"RECT {microns(-half_x)} {microns(-half_y)} "
            f"{microns(half_x)} {microns(half_y)} ;")


def check_tracks(layer: tech.RoutingLayer) -> template.Tracks:
    """Refuse tracks narrower than the width rule or closer than width plus spacing."""
    tracks = template.TRACKS.get(layer.name)
    if tracks is None:
        raise GiselError(f"the row template has no tracks on {layer.name}")
    if tracks.direction not in ("HORIZONTAL", "VERTICAL"):
        raise GiselError(f"{layer.name} tracks run in an unknown direction '{tracks.direction}'")
    width = round(tracks.width * NM_PER_UM)
    pitch = round(tracks.pitch * NM_PER_UM)
    if width < tech.rule(layer.width):
        raise GiselError(f"{layer.name} track width {tracks.width} um is below "
                         f"{layer.width} ({tech.RULES[layer.width].um} um)")
    if pitch < width + tech.rule(layer.spacing):
        raise GiselError(f"{layer.name} track pitch {tracks.pitch} um is below the track "
                         f"width plus {layer.spacing} ({tech.RULES[layer.spacing].um} um)")
    return tracks


def enclosure_xy(layer: str, rule_names: tuple[str, str]) -> tuple[int, int]:
    """Enclosure in nm along x and y, the wider one along the preferred direction."""
    narrow, wide = sorted(tech.rule(name) for name in rule_names)
    if template.TRACKS[layer].direction == "HORIZONTAL":
        return wide, narrow
    return narrow, wide


def routing_layer_lef(layer: tech.RoutingLayer) -> list[str]:
    tracks = check_tracks(layer)
    lines = [
        f"LAYER {layer.name}",
        "  TYPE ROUTING ;",
        f"  DIRECTION {tracks.direction} ;",
        f"  PITCH {number(tracks.pitch)} ;",
        f"  OFFSET {number(tracks.offset)} ;",
        f"  WIDTH {microns(tech.rule(layer.width))} ;",
    ]

    # spacing by width of the wider wire
    lines += ["  SPACINGTABLE", "    PARALLELRUNLENGTH 0"]
    spacing = f"    WIDTH 0 {microns(tech.rule(layer.spacing))}"
    if layer.wide_spacing:
        lines.append(spacing)
        spacing = f"    WIDTH {number(tech.WIDE_METAL_UM)} {microns(tech.rule(layer.wide_spacing))}"
    lines.append(spacing + " ;")

    # area, resistance and capacitance
    lines += [
        f"  AREA {number(tech.RULES[layer.area].um2)} ;",
        f"  THICKNESS {number(layer.thickness_um)} ;",
        f"  RESISTANCE RPERSQ {number(layer.sheet_ohms)} ;",
        f"  CAPACITANCE CPERSQDIST {attofarads(layer.area_cap_af_um2)} ;",
        f"  EDGECAPACITANCE {attofarads(layer.edge_cap_af_um)} ;",
    ]

    # antenna ratios of the wire's side area
    lines += antenna_lines(layer.name, "SIDEAREARATIO")
    lines += [f"END {layer.name}", ""]
    return lines


def antenna_lines(layer: str, ratio: str) -> list[str]:
    """Antenna model and ratios of a layer, without and with a diode on the net."""
    rule = tech.ANTENNA_RULES.get(layer)
    if rule is None:
        raise GiselError(f"no antenna rule for {layer}")
    points = " ".join(f"( {number(area)} {number(rule.allowed(area))} )" for area in tech.DIODE_PWL_UM2)
    return [
        f"  ANTENNAMODEL {tech.ANTENNA_MODEL} ;",
        f"  ANTENNA{ratio} {number(rule.ratio)} ; # {rule.name}",
        f"  ANTENNADIFF{ratio} PWL ( {points} ) ; # {rule.name}",
    ]


def cut_layer_lef(cut: tech.CutLayer) -> list[str]:
    below = " ".join(microns(tech.rule(name)) for name in cut.below_enclosure)
    above = " ".join(microns(tech.rule(name)) for name in cut.above_enclosure)
    return [
        f"LAYER {cut.name}",
        "  TYPE CUT ;",
        f"  WIDTH {microns(tech.rule(cut.width))} ;",
        f"  SPACING {microns(tech.rule(cut.spacing))} ;",
        f"  ENCLOSURE BELOW {below} ;",
        f"  ENCLOSURE ABOVE {above} ;",
        f"  RESISTANCE {number(cut.ohms)} ;",
        *antenna_lines(cut.name, "AREARATIO"),
        f"END {cut.name}",
        "",
    ]


def via_lef(cut: tech.CutLayer) -> list[str]:
    half_cut = tech.rule(cut.width) // 2
    cut_pitch = microns(tech.rule(cut.width) + tech.rule(cut.spacing))
    below_x, below_y = enclosure_xy(cut.below, cut.below_enclosure)
    above_x, above_y = enclosure_xy(cut.above, cut.above_enclosure)

    # fixed via
    lines = [
        f"VIA {cut.via} DEFAULT",
        f"  LAYER {cut.below} ;",
        f"    {rect(half_cut + below_x, half_cut + below_y)}",
        f"  LAYER {cut.name} ;",
        f"    {rect(half_cut, half_cut)}",
        f"  LAYER {cut.above} ;",
        f"    {rect(half_cut + above_x, half_cut + above_y)}",
        f"END {cut.via}",
        "",
    ]

    # via arrays
    rule_name = f"{cut.via}_GEN"
    lines += [
        f"VIARULE {rule_name} GENERATE",
        f"  LAYER {cut.below} ;",
        f"    ENCLOSURE {microns(below_x)} {microns(below_y)} ;",
        f"  LAYER {cut.above} ;",
        f"    ENCLOSURE {microns(above_x)} {microns(above_y)} ;",
        f"  LAYER {cut.name} ;",
        f"    {rect(half_cut, half_cut)}",
        f"    SPACING {cut_pitch} BY {cut_pitch} ;",
        f"END {rule_name}",
        "",
    ]
    return lines


def tech_lef() -> str:
    lines = [
        header("#"),
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {tech.LEF_DATABASE_UNITS} ;",
        "END UNITS",
        "",
        f"MANUFACTURINGGRID {microns(tech.GRID_NM)} ;",
        "",
    ]
    lines += site_lines()

    # wells
    for well in tech.WELL_LAYERS:
        lines += [f"LAYER {well}", "  TYPE MASTERSLICE ;", f"END {well}", ""]

    # routing and cut layers, bottom up
    cuts_above = {cut.below: cut for cut in tech.CUT_LAYERS}
    for layer in tech.ROUTING_LAYERS:
        lines += routing_layer_lef(layer)
        if layer.name in cuts_above:
            lines += cut_layer_lef(cuts_above[layer.name])

    # vias
    for cut in tech.CUT_LAYERS:
        lines += via_lef(cut)

    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def site_lines() -> list[str]:
    """The single- and double-height sites.

    Sign-off reads the site LEF with each cell's LEF and the block flow reads the tech LEF, so both declare them.
    """
    lines = []
    for site in template.SITES:
        lines += [
            f"SITE {site.name}",
            "  CLASS CORE ;",
            f"  SYMMETRY {site.symmetry} ;",
            f"  SIZE {number(site.width)} BY {number(site.height)} ;",
            f"END {site.name}",
            "",
        ]
    return lines


def site_lef() -> str:
    lines = [header("#"), f"VERSION {LEF_VERSION} ;", "", *site_lines(), "END LIBRARY"]
    return "\n".join(lines) + "\n"


def tracks_tcl() -> str:
    lines = [header("#")]
    for layer in tech.ROUTING_LAYERS:
        tracks = check_tracks(layer)
        pitch = number(tracks.pitch)
        offset = number(tracks.offset)
        lines.append(f"make_tracks {layer.name} -x_offset {offset} -x_pitch {pitch} "
                     f"-y_offset {offset} -y_pitch {pitch}")
    return "\n".join(lines) + "\n"
