"""Row template"""

from dataclasses import replace

import klayout.db as kdb
import pytest

from gisel import cells, template, tech
from gisel.cells.plan import VGND, VNB, VPB, VPWR, Canvas, CellPlan, draw_row, draw_well_pins
from gisel.device import snap
from gisel.tech import LAYER, GiselError


def flat(value) -> list:
    """Every item of a number, a range or a tuple of ranges."""
    if isinstance(value, tuple):
        return [number for item in value for number in flat(item)]
    return [value]


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


NUMBERS = {
    name: value
    for name, value in vars(template).items()
    if name.isupper() and isinstance(value, (int, float, tuple)) and all(map(is_number, flat(value)))
}
NUMBERS.update({f"SITES {site.name}": (site.width, site.height) for site in template.SITES})


@pytest.mark.parametrize("name", sorted(NUMBERS))
def test_number_on_grid(name):
    print(f"checking {name} on the 5 nm grid")
    values = flat(NUMBERS[name])
    assert values, name
    for value in values:
        assert round(value * 1000) % tech.GRID_NM == 0, f"{name} = {value} is off the 5 nm grid"
        assert abs(value * 1000 - round(value * 1000)) < 1e-6


def test_tracks_on_grid():
    print("checking track pitches and offsets")
    for tracks in template.TRACKS.values():
        for value in (tracks.pitch, tracks.offset, tracks.width):
            assert snap(value) == round(value * 1000)


def test_signal_tracks_clear_of_rails():
    print("checking met1 tracks 1 to 9 against both rails")
    half_rail = snap(template.MET1_RAIL_WIDTH) // 2
    half_wire = snap(template.TRACKS["met1"].width) // 2
    spacing = tech.rule("m1.2")
    for index in template.MET1_SIGNAL_TRACKS:
        y = snap(template.met1_track_y(index))
        assert y - half_wire - half_rail >= spacing, f"track {index} too near VGND"
        assert snap(template.ROW_HEIGHT) - half_rail - (y + half_wire) >= spacing, f"track {index} too near VPWR"
    assert template.MET1_SIGNAL_TRACKS == tuple(range(1, 10))


def test_row_height_is_eleven_tracks():
    print("checking the row height against the met1 pitch")
    assert snap(template.ROW_HEIGHT) == 11 * snap(template.TRACKS["met1"].pitch)


def test_implants_tile_the_row():
    print("checking implant edges")
    assert template.PSDM_BOTTOM_Y[0] == 0
    assert template.PSDM_BOTTOM_Y[1] == template.NSDM_Y[0]
    assert template.NSDM_Y[1] == template.PSDM_TOP_Y[0] == template.NWELL_Y[0]
    assert template.PSDM_TOP_Y[1] == template.ROW_HEIGHT
    for low, high in (template.PSDM_BOTTOM_Y, template.NSDM_Y, template.PSDM_TOP_Y):
        assert snap(high) - snap(low) >= tech.rule("nsdm.2")


def test_wells_and_device_rows():
    print("checking n-well, hvi and hvntm against the device rows")
    nwell_bottom = snap(template.NWELL_Y[0])
    assert snap(template.PFET_DIFF_Y[0]) - nwell_bottom >= tech.rule("difftap.17")
    assert snap(template.NWELL_Y[1]) - snap(template.ROW_HEIGHT) == snap(template.WELL_OVERHANG_X)
    assert nwell_bottom - snap(template.NFET_DIFF_Y[1]) >= 340
    assert snap(template.NFET_DIFF_Y[0]) - snap(template.HVNTM_Y[0]) >= tech.rule("hvntm.3")
    assert snap(template.HVNTM_Y[1]) - snap(template.NFET_DIFF_Y[1]) >= tech.rule("hvntm.3")
    assert snap(template.HVNTM_Y[1]) - snap(template.HVNTM_Y[0]) >= tech.rule("hvntm.1")
    assert template.HVI_Y == (0.0, template.NWELL_Y[1])
    assert snap(template.NFET_DIFF_Y[0]) - snap(template.PTAP_Y[1]) >= tech.rule("difftap.15b")
    assert snap(template.NWELL_Y[1]) - snap(template.NWELL_Y[0]) >= tech.rule("nwell.1")


def test_keepouts_let_cells_abut():
    print("checking edge keepouts")
    assert 2 * snap(template.DIFF_KEEPOUT) >= tech.rule("difftap.3")
    assert 2 * snap(template.TAP_KEEPOUT) >= tech.rule("difftap.3")
    assert 2 * snap(template.POLY_KEEPOUT) >= tech.rule("poly.2")


def test_cell_widths_are_whole_sites():
    site = snap(template.SITE_WIDTH)
    for plan in cells.all_plans():
        print(f"checking the width of {plan.name}")
        canvas = plan.layout()
        assert canvas.width_nm == plan.sites * site
    assert cells.get("gisel_inv_1").sites == 3
    assert cells.get("gisel_tap_1").sites == 2


def test_tap_pitch_meets_latch_up():
    print("checking the tap pitch against LU.2 and LU.3")
    assert template.TAP_PITCH == template.TAP_PITCH_SITES * template.SITE_WIDTH
    for name in ("LU.2", "LU.3"):
        assert snap(template.TAP_PITCH) / 2 <= snap(tech.RULES[name].um)


def test_sites_for_rounds_up():
    print("checking sites_for at and just past a site")
    assert template.sites_for(0.48) == 1
    assert template.sites_for(0.485) == 2
    assert template.sites_for(1.44) == 3


@pytest.mark.parametrize("row_sites", [2, 4, 57, 58, 59, 113, 114, 115, 500, 1001])
def test_taps_at_both_ends_and_within_pitch(row_sites):
    starts = template.tap_starts(row_sites)
    print(f"taps of a row of {row_sites} sites start at {starts}")
    assert starts[0] == template.TAP_END_SITES
    assert starts[-1] + template.TAP_SITES == row_sites - template.TAP_END_SITES
    gaps = [right - left for left, right in zip(starts, starts[1:])]
    assert all(template.TAP_SITES <= gap <= template.TAP_PITCH_SITES for gap in gaps), gaps


def test_tap_pitch_one_site_past_the_rule_refused():
    print("asking for taps 56 and 57 sites apart")
    assert template.TAP_PITCH_SITES == 56
    starts = template.tap_starts(114, pitch_sites=56)
    assert starts == [0, 56, 112]
    with pytest.raises(GiselError, match="57 sites is past the template's 56 sites"):
        template.tap_starts(114, pitch_sites=57)


def test_tap_rule_refuses_impossible_rows():
    print("refusing rows too short for two end taps and pitches that overlap taps")
    with pytest.raises(GiselError, match="row of 3 sites"):
        template.tap_starts(3)
    with pytest.raises(GiselError, match="row of 1 sites"):
        template.tap_starts(1)
    with pytest.raises(GiselError, match="overlaps"):
        template.tap_starts(100, pitch_sites=1)


def test_tap_strips_keep_their_enclosures_and_spacings():
    print("checking the tap strips of gisel_tap_1 against hvi, hvntm and their implants")
    ptap = [snap(y) for y in template.PTAP_Y]
    ntap = [snap(y) for y in template.NTAP_Y]
    psdm = [snap(y) for y in template.TAP_PSDM_Y]
    nsdm = [snap(y) for y in template.TAP_NSDM_Y]
    enclosure = tech.rule("psd.5a")
    # the p-tap: the row's own hvi below it, hvntm above it, and its psdm around it
    assert ptap[0] - snap(template.HVI_Y[0]) >= tech.rule("difftap.22")
    assert snap(template.HVNTM_Y[0]) - ptap[1] >= tech.rule("hvntm.6a")
    assert ptap[0] - psdm[0] >= enclosure and psdm[1] - ptap[1] >= enclosure
    assert psdm[0] == 0 and snap(template.NSDM_Y[1]) - psdm[1] >= tech.rule("nsdm.2")
    assert ptap[1] - ptap[0] >= tech.rule("licon.1")
    # the n-tap: hvi above it, nsdm around it, psdm left along the VPWR rail line
    assert snap(template.HVI_Y[1]) - ntap[1] >= tech.rule("difftap.22")
    assert ntap[0] - nsdm[0] >= enclosure and nsdm[1] - ntap[1] >= enclosure
    assert snap(template.ROW_HEIGHT) - nsdm[1] >= tech.rule("psdm.2")


def test_tap_cell_is_template_width():
    print("checking gisel_tap_1 against the template's tap width")
    assert cells.get("gisel_tap_1").sites == template.TAP_SITES


def implants_along_rails(plan: CellPlan, component) -> None:
    """Two cells that meet corner to corner across a rail line then leave no checkerboard of implants."""
    band = tech.rule("psdm.2")
    height = snap(template.frame(plan.rows).height)
    for net, rail_y in template.frame(plan.rows).rails:
        y = snap(rail_y)
        print(f"  {plan.name}: implants within {band} nm of the {net} rail line at {rail_y} um")
        window = kdb.Region(kdb.Box(0, max(y - band, 0), plan.width_nm, min(y + band, height)))
        psdm = kdb.Region(component.begin_shapes_rec(component.kcl.layer(*LAYER.PSDM))) & window
        nsdm = kdb.Region(component.begin_shapes_rec(component.kcl.layer(*LAYER.NSDM))) & window
        assert (window - psdm).is_empty(), (plan.name, rail_y)
        assert nsdm.is_empty(), (plan.name, rail_y)


@pytest.mark.parametrize("name", cells.CELLS)
def test_implant_along_each_rail_line_is_psdm(name):
    plan = cells.get(name)
    implants_along_rails(plan, plan.layout().component)


# double-height site

def mirrored_nm(span) -> tuple[int, int]:
    """A lower-row range in nm, mirrored about the middle rail by hand."""
    top = 2 * snap(template.ROW_HEIGHT)
    return (top - snap(span[1]), top - snap(span[0]))


def nm_span(span) -> tuple[int, int]:
    return (snap(span[0]), snap(span[1]))


def test_double_site_is_two_rows():
    print("checking gisel_site_dbl against gisel_site")
    single, double = template.SITES
    assert (single.name, single.rows) == (template.SITE_NAME, 1)
    assert (double.name, double.rows) == ("gisel_site_dbl", 2)
    assert snap(double.height) == 2 * snap(single.height) == 8140
    assert snap(double.width) == snap(single.width) == 480
    assert double.symmetry == single.symmetry == "Y"
    assert template.frame(1).site == single and template.frame(2).site == double
    assert template.frame(2).height == template.DOUBLE_ROW_HEIGHT == 8.14


def test_single_frame_is_the_row():
    print("checking that the single-row frame holds the row's own numbers")
    frame = template.frame(1)
    assert frame.nwell == template.NWELL_Y and frame.hvi == template.HVI_Y
    assert frame.hvntm == (template.HVNTM_Y,)
    assert frame.implants == (("psdm", template.PSDM_BOTTOM_Y), ("nsdm", template.NSDM_Y),
                              ("psdm", template.PSDM_TOP_Y))
    assert frame.rails == (("VGND", 0.0), ("VPWR", template.ROW_HEIGHT))


def test_double_rails():
    print("checking VGND at the bottom and top edges and VPWR in the middle")
    assert template.frame(2).rails == (("VGND", 0.0), ("VPWR", 4.07), ("VGND", 8.14))


def test_double_nwell_is_one_piece_across_the_middle():
    print("checking the double-height n-well and hvi")
    lower, upper = nm_span(template.NWELL_Y), mirrored_nm(template.NWELL_Y)
    assert upper[0] < lower[1], "the two rows' n-wells do not meet"
    assert nm_span(template.DOUBLE_NWELL_Y) == (lower[0], upper[1]) == (1920, 6220)
    assert template.frame(2).nwell == template.DOUBLE_NWELL_Y
    middle = snap(template.ROW_HEIGHT)
    assert middle - 1920 == 6220 - middle
    assert snap(template.PFET_DIFF_Y[0]) - 1920 >= tech.rule("difftap.17")
    assert nm_span(template.DOUBLE_HVI_Y) == (0, 8140)
    assert template.frame(2).hvi == template.DOUBLE_HVI_Y


def test_double_hvntm_is_mirrored():
    print("checking the two hvntm strips and their mirrored nfet rows")
    lower, upper = (nm_span(span) for span in template.DOUBLE_HVNTM_Y)
    assert lower == nm_span(template.HVNTM_Y) == (555, 1675)
    assert upper == mirrored_nm(template.HVNTM_Y) == (6465, 7585)
    assert template.frame(2).hvntm == template.DOUBLE_HVNTM_Y
    nfet = mirrored_nm(template.NFET_DIFF_Y)
    assert nfet[0] - upper[0] >= tech.rule("hvntm.3")
    assert upper[1] - nfet[1] >= tech.rule("hvntm.3")


def test_double_implants_tile_the_cell_and_mirror():
    print("checking every double-height implant edge against its mirror")
    implants = template.frame(2).implants
    assert [layer for layer, _ in implants] == ["psdm", "nsdm", "psdm", "nsdm", "psdm"]
    spans = [nm_span(span) for _, span in implants]
    assert spans[0][0] == 0 and spans[-1][1] == 8140
    assert all(low[1] == high[0] for low, high in zip(spans, spans[1:])), spans
    assert all(high - low >= tech.rule("nsdm.2") for low, high in spans)
    edges = sorted({edge for span in spans for edge in span})
    assert edges == sorted(8140 - edge for edge in edges), edges
    assert spans == [nm_span(template.PSDM_BOTTOM_Y), nm_span(template.NSDM_Y),
                     (snap(template.PSDM_TOP_Y[0]), mirrored_nm(template.PSDM_TOP_Y)[1]),
                     mirrored_nm(template.NSDM_Y), mirrored_nm(template.PSDM_BOTTOM_Y)]
    assert spans[2] == (1920, 6220) == nm_span(template.DOUBLE_NWELL_Y)
    assert [snap(template.ROW_HEIGHT) - 1920, 6220 - snap(template.ROW_HEIGHT)] == [2150, 2150]


def test_upper_tracks_on_the_cell_grid():
    print("checking the upper row's met1 tracks against the whole cell's grid and the rails")
    met1 = template.TRACKS["met1"]
    count = round(template.DOUBLE_ROW_HEIGHT / met1.pitch)
    assert count == 22
    half_rail = snap(template.MET1_RAIL_WIDTH) // 2
    half_wire = snap(met1.width) // 2
    spacing = tech.rule("m1.2")
    for index in range(11):
        y = snap(template.upper_met1_track_y(index))
        assert y == snap(template.met1_track_y(count - 1 - index)), index
        assert y == 8140 - 185 - 370 * index
    for index in template.MET1_SIGNAL_TRACKS:
        y = snap(template.upper_met1_track_y(index))
        assert 8140 - half_rail - (y + half_wire) >= spacing, f"upper track {index} too near the top VGND"
        assert y - half_wire - (4070 + half_rail) >= spacing, f"upper track {index} too near VPWR"


@pytest.mark.parametrize("rows", [0, 3])
def test_frame_of_other_heights_refused(rows):
    print(f"asking for the frame of a cell of {rows} rows")
    with pytest.raises(GiselError, match=f"a cell of {rows} rows has no site"):
        template.frame(rows)


def test_ranges_with_a_gap_are_not_joined():
    print("joining ranges that meet, overlap and leave a 5 nm gap")
    assert template.joined((1.0, 2.0), (2.0, 3.0)) == (1.0, 3.0)
    assert template.joined((1.0, 2.0), (1.5, 3.0)) == (1.0, 3.0)
    with pytest.raises(GiselError, match="gap"):
        template.joined((1.0, 2.0), (2.005, 3.0))


def draw_bare(plan: CellPlan) -> Canvas:
    canvas = Canvas(plan.name, plan.width_nm)
    draw_row(canvas, plan)
    draw_well_pins(canvas, plan.rows)
    return canvas


def bare_plan(rows: int = 2, sites: int = 6) -> CellPlan:
    """A cell of the row layers, rails and well pins only, on one or two rows."""
    return CellPlan(name=f"bare_{rows}_rows", family="bare", about="row layers only", ports=(VGND, VNB, VPB, VPWR),
                    devices=(), sites=sites, lef_class="CORE", functions={}, draw=draw_bare, rows=rows)


def drawn_boxes(component, layer) -> list[tuple[int, int, int, int]]:
    """Merged shapes of `layer` in nm, each of which must be a rectangle."""
    boxes = []
    for polygon in kdb.Region(component.begin_shapes_rec(component.kcl.layer(*layer))).merged().each():
        assert polygon.is_box(), f"{layer}: {polygon} is not a rectangle"
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def test_double_height_cell_drawn():
    plan = bare_plan()
    print(f"drawing {plan.name}, {plan.sites} sites on two rows")
    canvas = plan.layout()
    component = canvas.component
    width = plan.width_nm
    overhang = snap(template.WELL_OVERHANG_X)

    print("  checking wells, thick oxide, hvntm and implants")
    assert drawn_boxes(component, LAYER.NWELL) == [(-overhang, 1920, width + overhang, 6220)]
    assert drawn_boxes(component, LAYER.HVI) == [(-overhang, 0, width + overhang, 8140)]
    assert drawn_boxes(component, LAYER.HVNTM) == [(0, 555, width, 1675), (0, 6465, width, 7585)]
    assert drawn_boxes(component, LAYER.PSDM) == [(0, 0, width, 380), (0, 1920, width, 6220), (0, 7760, width, 8140)]
    assert drawn_boxes(component, LAYER.NSDM) == [(0, 380, width, 1920), (0, 6220, width, 7760)]
    assert drawn_boxes(component, LAYER.PR_BOUNDARY) == [(0, 0, width, 8140)]
    implants_along_rails(plan, component)

    print("  checking the rails, their mcons and the pins")
    for layer, half in ((LAYER.LI1, 85), (LAYER.MET1, 240)):
        assert drawn_boxes(component, layer) == [(0, y - half, width, y + half) for y in (0, 4070, 8140)], layer
    contacts = drawn_boxes(component, LAYER.MCON)
    assert len(contacts) == 3 * plan.sites
    assert sorted(((left + right) // 2, (bottom + top) // 2) for left, bottom, right, top in contacts) == \
        sorted((240 + 480 * site, y) for site in range(plan.sites) for y in (0, 4070, 8140))
    rails = {net: sorted(shape.rect for shape in canvas.pins[net]) for net in ("VGND", "VPWR")}
    assert rails == {"VGND": [(0, -240, width, 240), (0, 7900, width, 8380)], "VPWR": [(0, 3830, width, 4310)]}
    assert [shape.rect for shape in canvas.pins["VNB"]] == [(155, -85, 325, 85)]
    assert [shape.rect for shape in canvas.pins["VPB"]] == [(155, 3985, 325, 4155)]
    assert drawn_boxes(component, LAYER.MET1_PIN) == [(0, -240, width, 240), (0, 3830, width, 4310),
                                                      (0, 7900, width, 8380)]


def test_single_row_bare_cell_unchanged():
    plan = bare_plan(rows=1, sites=2)
    print(f"drawing {plan.name} and comparing it with gisel_fill_2")
    fill = cells.get("gisel_fill_2").layout().component
    bare = plan.layout().component
    for layer in (LAYER.NWELL, LAYER.HVI, LAYER.HVNTM, LAYER.PSDM, LAYER.NSDM, LAYER.LI1, LAYER.MET1, LAYER.MCON,
                  LAYER.PR_BOUNDARY, LAYER.MET1_PIN, LAYER.NWELL_PIN, LAYER.PWELL_PIN):
        assert drawn_boxes(bare, layer) == drawn_boxes(fill, layer), layer


def test_three_rows_refused_when_drawn():
    print("drawing a cell of three rows, a double-height tap and well pins of three rows")
    with pytest.raises(GiselError, match="a cell of 3 rows has no site"):
        bare_plan(rows=3).layout()
    with pytest.raises(GiselError, match="no tap strips for a cell of 2 rows"):
        draw_row(Canvas("bare_tap", 960), bare_plan(sites=2), tap=True)
    with pytest.raises(GiselError, match="a cell of 3 rows has no site"):
        draw_well_pins(Canvas("bare_pins", 960), 3)
    assert replace(bare_plan(), rows=1).layout().pins["VGND"][0].rect == (0, -240, 2880, 240)
