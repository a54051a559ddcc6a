"""Row template"""

from dataclasses import dataclass

from gisel.tech import GiselError

SITE_NAME = "gisel_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 4.07
SITE_SYMMETRY = "Y"

# double-height site, on a pair of rows whose lower row is unflipped
DOUBLE_SITE_NAME = "gisel_site_dbl"
DOUBLE_SITE_WIDTH = SITE_WIDTH
DOUBLE_ROW_HEIGHT = round(2 * ROW_HEIGHT, 3)
DOUBLE_SITE_SYMMETRY = "Y"


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float
    symmetry: str
    rows: int


SITES = (
    Site(SITE_NAME, SITE_WIDTH, ROW_HEIGHT, SITE_SYMMETRY, 1),
    Site(DOUBLE_SITE_NAME, DOUBLE_SITE_WIDTH, DOUBLE_ROW_HEIGHT, DOUBLE_SITE_SYMMETRY, 2),
)


@dataclass(frozen=True)
class Tracks:
    layer: str
    direction: str
    pitch: float
    offset: float
    width: float


# routing tracks, one set per metal
TRACKS = {
    "li1": Tracks("li1", "VERTICAL", 0.48, 0.24, 0.17),
    "met1": Tracks("met1", "HORIZONTAL", 0.37, 0.185, 0.14),
    "met2": Tracks("met2", "VERTICAL", 0.48, 0.24, 0.14),
    "met3": Tracks("met3", "HORIZONTAL", 0.74, 0.37, 0.30),
    "met4": Tracks("met4", "VERTICAL", 0.96, 0.48, 0.30),
    "met5": Tracks("met5", "HORIZONTAL", 3.33, 1.665, 1.60),
}
MET1_SIGNAL_TRACKS = tuple(range(1, 10))

# supply rails, centred on the bottom (VGND) and top (VPWR) cell edges
MET1_RAIL_WIDTH = 0.48
LI1_RAIL_WIDTH = 0.17
MCON_PITCH = SITE_WIDTH
MCON_OFFSET = SITE_WIDTH / 2

# wells, thick oxide and implants (y ranges in the cell's own frame)
NWELL_Y = (1.92, 4.40)
WELL_OVERHANG_X = 0.33
HVI_Y = (0.0, 4.40)
HVNTM_Y = (0.555, 1.675)
PSDM_BOTTOM_Y = (0.0, 0.38)
NSDM_Y = (0.38, 1.92)
PSDM_TOP_Y = (1.92, ROW_HEIGHT)


def mirror_y(y: float) -> float:
    """Height in a double-height cell of the upper row's image of lower-row height `y`."""
    return round(DOUBLE_ROW_HEIGHT - y, 3)


def mirror_span(span: tuple[float, float]) -> tuple[float, float]:
    low, high = span
    return (mirror_y(high), mirror_y(low))


def joined(lower: tuple[float, float], upper: tuple[float, float]) -> tuple[float, float]:
    """One range from a lower-row range and an upper-row range that meet or overlap."""
    if upper[0] > lower[1]:
        raise GiselError(f"the ranges {lower} and {upper} leave a gap, so they are not one piece")
    return (lower[0], upper[1])


# a double-height cell's layers: the lower row as a single row, the upper row its mirror about the VPWR rail
DOUBLE_NWELL_Y = joined(NWELL_Y, mirror_span(NWELL_Y))
DOUBLE_HVI_Y = joined(HVI_Y, mirror_span(HVI_Y))
DOUBLE_HVNTM_Y = (HVNTM_Y, mirror_span(HVNTM_Y))
DOUBLE_PSDM_Y = (PSDM_BOTTOM_Y, joined(PSDM_TOP_Y, mirror_span(PSDM_TOP_Y)), mirror_span(PSDM_BOTTOM_Y))
DOUBLE_NSDM_Y = (NSDM_Y, mirror_span(NSDM_Y))


@dataclass(frozen=True)
class Frame:
    """Site, rails and the y ranges of the row layers of a cell of one or two rows, in the cell's own frame."""

    site: Site
    nwell: tuple[float, float]
    hvi: tuple[float, float]
    hvntm: tuple[tuple[float, float], ...]
    implants: tuple[tuple[str, tuple[float, float]], ...]
    rails: tuple[tuple[str, float], ...]

    @property
    def height(self) -> float:
        return self.site.height


FRAMES = {
    1: Frame(SITES[0], NWELL_Y, HVI_Y, (HVNTM_Y,),
             (("psdm", PSDM_BOTTOM_Y), ("nsdm", NSDM_Y), ("psdm", PSDM_TOP_Y)),
             (("VGND", 0.0), ("VPWR", ROW_HEIGHT))),
    2: Frame(SITES[1], DOUBLE_NWELL_Y, DOUBLE_HVI_Y, DOUBLE_HVNTM_Y,
             (("psdm", DOUBLE_PSDM_Y[0]), ("nsdm", DOUBLE_NSDM_Y[0]), ("psdm", DOUBLE_PSDM_Y[1]),
              ("nsdm", DOUBLE_NSDM_Y[1]), ("psdm", DOUBLE_PSDM_Y[2])),
             (("VGND", 0.0), ("VPWR", ROW_HEIGHT), ("VGND", DOUBLE_ROW_HEIGHT))),
}


def frame(rows: int) -> Frame:
    """The frame of a cell `rows` rows high; the template has single- and double-height cells only."""
    if rows not in FRAMES:
        raise GiselError(f"a cell of {rows} rows has no site: the template has cells of 1 or 2 rows only")
    return FRAMES[rows]


# keepouts from the rail lines and the side edges
POLY_KEEPOUT = 0.105
DIFF_KEEPOUT = 0.15
TAP_KEEPOUT = 0.135

# device rows
NFET_DIFF_Y = (0.74, 1.49)
PFET_DIFF_Y = (2.25, 3.75)
NFET_FINGER_MAX = NFET_DIFF_Y[1] - NFET_DIFF_Y[0]
PFET_FINGER_MAX = PFET_DIFF_Y[1] - PFET_DIFF_Y[0]

# tap strips of gisel_tap_1
# The p-tap keeps 0.18 um inside the row's own hvi (difftap.22), because a row at the edge of a block has
# no hvi below it, and 0.185 um under hvntm (hvntm.6a). Its psdm is raised to enclose it by 0.125 um (psd.5a).
PTAP_Y = (0.18, 0.37)
TAP_PSDM_Y = (0.0, 0.495)
# the n-tap's nsdm keeps off the top edge, so that psdm runs along every VPWR rail line and two taps
# meeting corner to corner across that line leave no checkerboard of implants
NTAP_Y = (3.33, 3.565)
TAP_NSDM_Y = (3.205, 3.69)

# taps in a row: one at each end, starts at most TAP_PITCH_SITES apart
TAP_SITES = 2
TAP_PITCH_SITES = 56
TAP_PITCH = TAP_PITCH_SITES * SITE_WIDTH
TAP_END_SITES = 0


def met1_track_y(index: int) -> float:
    """Centre of met1 track `index`, counted from the bottom rail."""
    met1 = TRACKS["met1"]
    return round(met1.offset + index * met1.pitch, 3)


def upper_met1_track_y(index: int) -> float:
    """Centre of met1 track `index` of a double-height cell's upper row, counted down from the top rail."""
    return mirror_y(met1_track_y(index))


def site_x(index: int) -> float:
    """Centre of site `index`, where li1 and met2 tracks lie."""
    return round(MCON_OFFSET + index * MCON_PITCH, 3)


def width_of(sites: int) -> float:
    return round(sites * SITE_WIDTH, 3)


def sites_for(width: float) -> int:
    """Whole sites that hold `width` um."""
    nm_width = round(width * 1000)
    nm_site = round(SITE_WIDTH * 1000)
    return -(-nm_width // nm_site)


def tap_starts(row_sites: int, pitch_sites: int = TAP_PITCH_SITES) -> list[int]:
    """First site of every tap in a row of `row_sites`, a tap at each end and the rest spread evenly."""
    if pitch_sites > TAP_PITCH_SITES:
        raise GiselError(f"a tap pitch of {pitch_sites} sites is past the template's {TAP_PITCH_SITES} sites "
                         f"from the start of one tap to the start of the next")
    if pitch_sites < TAP_SITES:
        raise GiselError(f"a tap pitch of {pitch_sites} sites overlaps taps of {TAP_SITES} sites")
    first = TAP_END_SITES
    last = row_sites - TAP_END_SITES - TAP_SITES
    span = last - first
    if span < 0 or 0 < span < TAP_SITES:
        raise GiselError(f"a row of {row_sites} sites cannot hold a tap at each end")
    gaps = -(-span // pitch_sites)
    if gaps == 0:
        return [first]
    return [first + span * index // gaps for index in range(gaps + 1)]
