"""Implant and thick-oxide enclosures"""

import itertools

import klayout.db as kdb
import pytest

from gisel import cells, template
from gisel.device import snap
from gisel.tech import LAYER, rule

LAYERS = {"diff": LAYER.DIFF, "tap": LAYER.TAP, "nwell": LAYER.NWELL, "psdm": LAYER.PSDM, "nsdm": LAYER.NSDM,
          "hvi": LAYER.HVI, "hvntm": LAYER.HVNTM}
HEIGHT = snap(template.ROW_HEIGHT)
WIDTHS = {plan.name: plan.width_nm for plan in cells.all_plans()}


def regions(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    return {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            for name, layer in LAYERS.items()}


def enclosure_misses(outer: kdb.Region, inner: kdb.Region, distance: int) -> int:
    """Places where `outer` encloses `inner` by less than `distance`, a shape partly or wholly outside counted too."""
    return outer.enclosing_check(inner, distance).count() + inner.not_inside(outer).count()


# The kit's KLayout decks have no psd.5a, difftap.22 or hvntm.6a, and Magic judges its own device types
# rather than the drawn implants and hvi, so these rules are checked here on each cell and on abutted rows.
def violations(found: dict[str, kdb.Region]) -> dict[str, int]:
    """Count breaks of psd.5a (and its nsdm twin), difftap.22 and hvntm.6a, refusing a layer set with one missing."""
    missing = sorted(set(LAYERS) - set(found))
    if missing:
        raise KeyError(f"no region for {', '.join(missing)}")
    tap, diff, nwell = found["tap"], found["diff"], found["nwell"]
    ptap, ntap = tap.not_interacting(nwell), tap.interacting(nwell)
    pdiff, ndiff = diff.interacting(nwell), diff.not_interacting(nwell)
    implant = rule("psd.5a")
    hvntm = found["hvntm"]
    return {
        "psd.5a": enclosure_misses(found["psdm"], ptap + pdiff, implant)
                  + enclosure_misses(found["nsdm"], ntap + ndiff, implant),
        "difftap.22": enclosure_misses(found["hvi"], tap + diff, rule("difftap.22")),
        "hvntm.6a": hvntm.separation_check(ptap, rule("hvntm.6a")).count() + (hvntm & ptap).count(),
    }


# the check itself, on shapes just inside and just past each limit

def boxes(**shapes) -> dict[str, kdb.Region]:
    found = {name: kdb.Region() for name in LAYERS}
    for name, box in shapes.items():
        found[name].insert(kdb.Box(*box))
    return found


def p_tap(psdm: int = 125, hvi: int = 180, hvntm: int = 185) -> dict[str, kdb.Region]:
    """A p-tap of 1000 x 200 nm, its psdm and hvi around it by the given margins, hvntm above it at its spacing."""
    return boxes(tap=(0, 0, 1000, 200), psdm=(-psdm, -psdm, 1000 + psdm, 200 + psdm),
                 hvi=(-hvi, -hvi, 1000 + hvi, 200 + hvi), hvntm=(-1000, 200 + hvntm, 2000, 1500 + hvntm))


def test_a_p_tap_at_each_limit_passes():
    print("checking a p-tap with each margin exactly at its rule")
    assert violations(p_tap()) == {"psd.5a": 0, "difftap.22": 0, "hvntm.6a": 0}


@pytest.mark.parametrize("margins, broken", [
    ({"psdm": 120}, "psd.5a"),
    ({"hvi": 175}, "difftap.22"),
    ({"hvntm": 180}, "hvntm.6a"),
    ({"hvntm": -5}, "hvntm.6a"),
])
def test_a_p_tap_just_past_a_limit_fails(margins, broken):
    found = violations(p_tap(**margins))
    print(f"margins {margins}: {found}")
    assert found[broken] > 0
    assert all(count == 0 for name, count in found.items() if name != broken)


def test_an_n_tap_in_the_n_well_needs_nsdm():
    print("checking an n-tap with nsdm 125 nm and 120 nm around it")
    well = (-1000, -1000, 2000, 1200)
    inside = boxes(tap=(0, 0, 1000, 200), nwell=well, nsdm=(-125, -125, 1125, 325), hvi=(-180, -180, 1180, 380))
    short = boxes(tap=(0, 0, 1000, 200), nwell=well, nsdm=(-120, -125, 1125, 325), hvi=(-180, -180, 1180, 380))
    assert violations(inside)["psd.5a"] == 0
    assert violations(short)["psd.5a"] > 0


def test_a_missing_layer_fails():
    print("taking psdm, hvi and hvntm away in turn")
    found = p_tap()
    found["psdm"] = kdb.Region()
    assert violations(found)["psd.5a"] > 0
    found = p_tap()
    found["hvi"] = kdb.Region()
    assert violations(found)["difftap.22"] > 0
    found = p_tap()
    del found["hvntm"]
    with pytest.raises(KeyError, match="hvntm"):
        violations(found)


def test_a_garbled_layout_is_refused(tmp_path):
    print("reading a file that is no GDS stream")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no GDS stream")
    with pytest.raises(RuntimeError):
        kdb.Layout().read(str(path))


# the library's cells

@pytest.fixture(scope="module")
def library(tmp_path_factory) -> kdb.Layout:
    """Every cell of the library, drawn and read into one layout."""
    folder = tmp_path_factory.mktemp("cells")
    layout = kdb.Layout()
    for plan in cells.all_plans():
        path = folder / f"{plan.name}.gds"
        plan.layout().component.write_gds(path, with_metadata=False)
        layout.read(str(path))
    return layout


@pytest.mark.parametrize("name", cells.CELLS)
def test_each_cell_alone(library, name):
    found = regions(library, library.cell(name))
    counts = violations(found)
    print(f"{name}: {counts}")
    assert counts == {"psd.5a": 0, "difftap.22": 0, "hvntm.6a": 0}


def place(layout: kdb.Layout, top: kdb.Cell, names: list[str], y: int, flipped: bool) -> None:
    """One row of cells from x = 0, its VGND line at `y`, or mirrored under `y` if flipped."""
    x = 0
    for name in names:
        transform = kdb.Trans(kdb.Trans.M0, x, y) if flipped else kdb.Trans(0, False, x, y)
        top.insert(kdb.CellInstArray(layout.cell(name).cell_index(), transform))
        x += WIDTHS[name]


def test_single_height_rows(library):
    """Three rows, the middle one flipped, in which every single-height cell has a tap on each side."""
    single = [plan.name for plan in cells.all_plans() if plan.rows == 1]
    tap = "gisel_tap_1"
    row = [tap] + list(itertools.chain.from_iterable((name, tap) for name in single))
    top = library.create_cell("single_rows")
    place(library, top, row, 0, False)
    place(library, top, row[::-1], 2 * HEIGHT, True)
    place(library, top, row, 2 * HEIGHT, False)
    found = regions(library, top)
    counts = violations(found)
    taps = 3 * row.count(tap)
    print(f"{taps} taps in three rows of {len(row)} cells: {counts}")
    assert found["tap"].not_interacting(found["nwell"]).count() > 0
    assert counts == {"psd.5a": 0, "difftap.22": 0, "hvntm.6a": 0}


def test_double_height_rows(library):
    """Two pairs of rows with each double-height cell between taps, and taps of both rows beside it."""
    double = [plan.name for plan in cells.all_plans() if plan.rows == 2]
    assert double, "the library has no double-height cell"
    tap = "gisel_tap_1"
    lower = [tap] + list(itertools.chain.from_iterable((name, tap) for name in double))
    top = library.create_cell("double_rows")
    for pair in range(2):
        y = 2 * pair * HEIGHT
        place(library, top, lower, y, False)
        # the upper row's taps sit in the same columns, mirrored about the pair's top VGND line
        x = 0
        for name in lower:
            if name == tap:
                top.insert(kdb.CellInstArray(library.cell(tap).cell_index(), kdb.Trans(kdb.Trans.M0, x, y + 2 * HEIGHT)))
            x += WIDTHS[name]
    counts = violations(regions(library, top))
    print(f"two pairs of rows of {len(lower)} cells: {counts}")
    assert counts == {"psd.5a": 0, "difftap.22": 0, "hvntm.6a": 0}
