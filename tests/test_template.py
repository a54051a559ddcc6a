"""Row template"""

import pytest

from gisel import cells, template, tech
from gisel.device import snap
from gisel.tech import GiselError

NUMBERS = {
    name: value
    for name, value in vars(template).items()
    if name.isupper() and isinstance(value, (int, float, tuple)) and not isinstance(value, bool)
}


@pytest.mark.parametrize("name", sorted(NUMBERS))
def test_number_on_grid(name):
    print(f"checking {name} on the 5 nm grid")
    values = NUMBERS[name] if isinstance(NUMBERS[name], tuple) else (NUMBERS[name],)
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


def test_tap_cell_is_template_width():
    print("checking gisel_tap_1 against the template's tap width")
    assert cells.get("gisel_tap_1").sites == template.TAP_SITES


@pytest.mark.parametrize("name", cells.CELLS)
def test_implant_along_each_rail_line_is_psdm(name):
    """Two cells that meet corner to corner across a rail line then leave no checkerboard of implants."""
    import klayout.db as kdb

    plan = cells.get(name)
    component = plan.layout().component
    top = snap(template.ROW_HEIGHT)
    band = tech.rule("psdm.2")
    print(f"{name}: implants within {band} nm of both rail lines")
    for y0, y1 in ((0, band), (top - band, top)):
        window = kdb.Region(kdb.Box(0, y0, plan.width_nm, y1))
        psdm = kdb.Region(component.begin_shapes_rec(component.kcl.layer(*tech.LAYER.PSDM))) & window
        nsdm = kdb.Region(component.begin_shapes_rec(component.kcl.layer(*tech.LAYER.NSDM))) & window
        assert (window - psdm).is_empty(), (name, y0)
        assert nsdm.is_empty(), (name, y0)
