"""Cell datasheets"""

import math
import re
import shutil
from pathlib import Path

import pytest
from matplotlib.text import Text

from gisel import build, cells, datasheet
from gisel import grid as grids
from gisel.characterise import clocked
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import GiselError
from gisel.views import liberty

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("gisel_inv_1", "gisel_tap_1")
BLOCKS = {"title", "layout", "pins", "function", "delay", "leakage", "footer"}


def liberty_folder() -> Path:
    """The committed lib/ when it holds every corner, else build/lib."""
    for folder in (ROOT / "lib", ROOT / "build" / "lib"):
        if all((folder / f"{liberty.library_name(corner)}.lib").is_file() for corner in SPEC_CORNERS):
            return folder
    pytest.fail("no Liberty file of every corner in lib/ or build/lib; run make lib (or make views)")


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    print(f"building the layouts of all {len(cells.CELLS)} cells")
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out), "--cells", *cells.CELLS]) == 0
    return out / "gds"


@pytest.fixture(scope="module")
def libraries() -> list[liberty.LibraryView]:
    return datasheet.load_libraries(liberty_folder())


def run(capsys, *arguments):
    status = datasheet.main(list(arguments))
    output = capsys.readouterr()
    return status, output.out, output.err


def pages(path: Path) -> int:
    return len(re.findall(rb"/Type\s*/Page\b", path.read_bytes()))


def test_one_page_per_cell(tmp_path, capsys, gds):
    lib = liberty_folder()
    print(f"writing the datasheets of {', '.join(CELLS)} from {lib}")
    status, out, err = run(capsys, "--cells", *CELLS, "--lib", str(lib), "--gds", str(gds), "--out",
                           str(tmp_path / "first"))
    assert status == 0, err
    for name in CELLS:
        path = tmp_path / "first" / f"{name}.pdf"
        assert f"wrote {path}" in out
        assert pages(path) == 1, name

    # write again and compare the bytes
    status, _, err = run(capsys, "--cells", *CELLS, "--lib", str(lib), "--gds", str(gds), "--out",
                         str(tmp_path / "again"))
    assert status == 0, err
    for name in CELLS:
        assert (tmp_path / "first" / f"{name}.pdf").read_bytes() == (tmp_path / "again" / f"{name}.pdf").read_bytes()


def test_stated_figures_equal_the_tables():
    lib = liberty_folder()
    print(f"reading the stated figures of gisel_inv_1 from {lib}")
    libraries = datasheet.load_libraries(lib)
    rows = datasheet.figures("gisel_inv_1", libraries)
    assert [row.corner for row in rows] == list(SPEC_CORNERS)
    i, j = grids.STATED
    typical = liberty.load(lib / f"{liberty.library_name(TYPICAL)}.lib").cells["gisel_inv_1"]
    tables = typical.timings[0].tables
    row = rows[list(SPEC_CORNERS).index(TYPICAL)]
    assert row.arc == "A to Y"
    assert (row.slew, row.load) == (tables["cell_rise"].slews[i], tables["cell_rise"].loads[j])
    assert row.rise == tables["cell_rise"].values[i][j]
    assert row.fall == tables["cell_fall"].values[i][j]
    assert row.rise_transition == tables["rise_transition"].values[i][j]
    assert row.fall_transition == tables["fall_transition"].values[i][j]
    assert row.energy == tables["rise_power"].values[i][j] + tables["fall_power"].values[i][j]
    corner, leakage, capacitance = datasheet.statics("gisel_inv_1", libraries)[list(SPEC_CORNERS).index(TYPICAL)]
    assert (corner, leakage, capacitance) == (TYPICAL, typical.leakage, typical.capacitance)


def test_tap_has_no_arcs():
    print("reading the figures of gisel_tap_1")
    libraries = datasheet.load_libraries(liberty_folder())
    assert datasheet.figures("gisel_tap_1", libraries) == []
    assert all(capacitance == {} for _, _, capacitance in datasheet.statics("gisel_tap_1", libraries))


def test_missing_liberty_file(tmp_path, capsys, gds):
    print("refusing a Liberty folder without the files")
    with pytest.raises(GiselError, match="no Liberty file"):
        datasheet.load_libraries(tmp_path)
    status, _, err = run(capsys, "--cells", "gisel_inv_1", "--lib", str(tmp_path), "--gds", str(gds), "--out",
                         str(tmp_path / "out"))
    assert status == 2
    assert err.startswith("gisel: error: no Liberty file")
    assert not (tmp_path / "out").exists()


def test_liberty_file_without_the_cell(tmp_path, capsys, gds):
    print("refusing a Liberty file that lacks gisel_inv_1")
    lib = tmp_path / "lib"
    shutil.copytree(liberty_folder(), lib)
    path = lib / f"{liberty.library_name(TYPICAL)}.lib"
    text, count = re.subn(r'\n    cell \("gisel_inv_1"\) \{\n.*?\n    \}(?=\n)', "", path.read_text(), flags=re.S)
    assert count == 1
    path.write_text(text)
    with pytest.raises(GiselError, match=f"gisel_inv_1 is not in {re.escape(str(path))}"):
        datasheet.figures("gisel_inv_1", datasheet.load_libraries(lib))
    status, _, err = run(capsys, "--cells", "gisel_inv_1", "--lib", str(lib), "--gds", str(gds), "--out",
                         str(tmp_path / "out"))
    assert status == 2
    assert "gisel: error: gisel_inv_1 is not in" in err
    assert not (tmp_path / "out").exists()


def test_missing_gds(tmp_path, capsys):
    print("refusing a GDS folder without the layout")
    libraries = datasheet.load_libraries(liberty_folder())
    with pytest.raises(GiselError, match="no GDS"):
        datasheet.page("gisel_inv_1", libraries, tmp_path)
    status, _, err = run(capsys, "--cells", "gisel_inv_1", "--lib", str(liberty_folder()), "--gds", str(tmp_path),
                         "--out", str(tmp_path / "out"))
    assert status == 2
    assert err.startswith("gisel: error: no GDS")
    assert not (tmp_path / "out").exists()


# layout of the pages

def check_sheet(name: str, sheet: datasheet.Sheet) -> dict[str, datasheet.Box]:
    """Measure the blocks of a laid-out page afresh and check them against the page and each other."""
    boxes = sheet.boxes()
    print(f"  {name} with {sheet.size} pt tables: " + ", ".join(f"{block} {box[1]:.3f} to {box[3]:.3f}"
                                                              for block, box in boxes.items()))
    datasheet.check_blocks(name, boxes)
    assert all(0 <= edge <= 1 for box in boxes.values() for edge in box)
    for block, box in boxes.items():
        assert box == pytest.approx(sheet.placed[block], abs=1e-6), block
    sizes = {text.get_fontsize() for text in sheet.figure.findobj(Text) if text.get_text()}
    assert min(sizes) >= datasheet.MINIMUM_SIZE
    assert sheet.size in datasheet.TABLE_SIZES
    return boxes


@pytest.fixture(scope="module")
def sheets(gds, libraries) -> dict[str, datasheet.Sheet]:
    print(f"laying out the pages of all {len(cells.CELLS)} cells from {liberty_folder()}")
    return {name: datasheet.lay_out(name, libraries, gds) for name in cells.CELLS}


def test_blocks_of_every_page_apart(sheets):
    print(f"measuring the blocks of all {len(sheets)} pages")
    for name, sheet in sheets.items():
        boxes = check_sheet(name, sheet)
        expected = BLOCKS | {"constraints"} if cells.get(name).clocked else BLOCKS
        assert set(boxes) == expected, name


def test_short_page_takes_the_largest_font(sheets):
    print("checking that gisel_inv_1, whose tables have three rows, takes the largest table font")
    assert sheets["gisel_inv_1"].size == datasheet.TABLE_SIZES[0]


def test_long_table_takes_the_largest_font_that_fits(monkeypatch, gds, libraries):
    print("laying out gisel_fa_1 with 30 arcs, then drawing it with every larger table font")
    rows = datasheet.figures("gisel_fa_1", libraries)
    monkeypatch.setattr(datasheet, "figures", lambda *_: [rows[index % len(rows)] for index in range(30)])
    sheet = datasheet.lay_out("gisel_fa_1", libraries, gds)
    check_sheet("gisel_fa_1", sheet)
    larger = [size for size in datasheet.TABLE_SIZES if size > sheet.size]
    assert larger
    layout = datasheet.read_layout("gisel_fa_1", gds)
    for size in larger:
        with pytest.raises(datasheet.DoesNotFit) as error:
            datasheet.combinational_page(datasheet.Sheet("gisel_fa_1", size), "gisel_fa_1", libraries, gds, layout)
        print(f"  {error.value}")


@pytest.mark.parametrize("name, source, count", [("gisel_fa_1", "figures", 60), ("gisel_carry2_1", "figures", 60),
                                                 ("gisel_carry2_1", "constraints", 60)])
def test_long_table_fits_or_is_refused(monkeypatch, gds, libraries, name, source, count):
    print(f"laying out {name} with {count} rows from {source}")
    rows = getattr(datasheet, source)(name, libraries)
    if source == "constraints":
        true_pins = [pin for pin, _ in clocked.pairs(cells.get(name))]
        rows = [row for row in rows if row.pin in true_pins]
    monkeypatch.setattr(datasheet, source, lambda *_: [rows[index % len(rows)] for index in range(count)])
    try:
        sheet = datasheet.lay_out(name, libraries, gds)
    except GiselError as error:
        print(f"  refused: {error}")
        assert re.match(rf"{name}: the \w+ block does not fit on the A4 page with {datasheet.MINIMUM_SIZE} pt tables",
                        str(error))
        return
    check_sheet(name, sheet)


def test_refused_page_writes_nothing(monkeypatch, tmp_path, capsys, gds):
    print("refusing a page of gisel_fa_1 with four times its arcs, after a page of gisel_inv_1 that fits")
    figures = datasheet.figures
    monkeypatch.setattr(datasheet, "figures", lambda name, libraries: figures(name, libraries) * (
        4 if name == "gisel_fa_1" else 1))
    status, _, err = run(capsys, "--cells", "gisel_inv_1", "gisel_fa_1", "--lib", str(liberty_folder()), "--gds",
                         str(gds), "--out", str(tmp_path / "out"))
    assert status == 2
    assert err.startswith("gisel: error: gisel_fa_1: the delay block does not fit")
    assert not (tmp_path / "out").exists()


# check of the blocks

LOW = (0.1, 0.5, 0.5, 0.6)


@pytest.mark.parametrize("other", [(0.4, 0.599, 0.9, 0.7), (0.499, 0.55, 0.9, 0.58), (0.2, 0.52, 0.3, 0.58),
                                   (0.0, 0.4, 1.0, 0.7)])
def test_overlapping_blocks_refused(other):
    for boxes in ({"low": LOW, "other": other}, {"other": other, "low": LOW}):
        print(f"checking {boxes}")
        with pytest.raises(GiselError) as error:
            datasheet.check_blocks("nocell", boxes)
        print(f"  {error.value}")
        first, second = boxes
        assert str(error.value) == f"nocell: the {first} block overlaps the {second} block"


@pytest.mark.parametrize("other", [(0.4, 0.6, 0.9, 0.7), (0.5, 0.5, 0.9, 0.6), (0.0, 0.0, 0.1, 0.5),
                                   (0.6, 0.61, 0.9, 0.7), (0.0, 0.0, 1.0, 0.45)])
def test_touching_or_apart_blocks_pass(other):
    for boxes in ({"low": LOW, "other": other}, {"other": other, "low": LOW}):
        print(f"checking {boxes}")
        datasheet.check_blocks("nocell", boxes)


def test_overlapping_pair_named_among_three():
    boxes = {"title": (0.1, 0.9, 0.6, 0.97), "pins": (0.7, 0.6, 0.9, 0.9), "delay": (0.1, 0.3, 0.8, 0.61)}
    print(f"checking {boxes}")
    with pytest.raises(GiselError, match="^nocell: the pins block overlaps the delay block$"):
        datasheet.check_blocks("nocell", boxes)


@pytest.mark.parametrize("box", [(0.1, 0.5, 1.0001, 0.6), (-0.0001, 0.5, 0.5, 0.6), (0.1, -0.0001, 0.5, 0.6),
                                 (0.1, 0.5, 0.5, 1.0001)])
def test_block_past_the_page_edge_refused(box):
    print(f"checking {box}")
    with pytest.raises(GiselError, match="^nocell: the footer block lies outside the page"):
        datasheet.check_blocks("nocell", {"title": (0.1, 0.9, 0.5, 0.97), "footer": box})


def test_block_on_the_page_edge_passes():
    print("checking a block that spans the whole page")
    datasheet.check_blocks("nocell", {"footer": (0.0, 0.0, 1.0, 1.0)})


@pytest.mark.parametrize("box", [(0.5, 0.5, 0.4, 0.6), (0.1, 0.6, 0.5, 0.5), (0.1, math.nan, 0.5, 0.6),
                                 (0.1, 0.5, math.inf, 0.6), (0.1, 0.5, 0.5)])
def test_garbled_block_refused(box):
    print(f"checking {box}")
    with pytest.raises(GiselError, match="^nocell: the pins block has no valid box"):
        datasheet.check_blocks("nocell", {"pins": box})


def test_page_without_blocks_refused():
    print("checking a page without blocks")
    with pytest.raises(GiselError, match="has no blocks"):
        datasheet.check_blocks("nocell", {})


# figures to three significant digits

@pytest.mark.parametrize("value, text", [(0.319833, "0.320"), (-0.319833, "-0.320"), (1234.5, "1230"), (0, "0"),
                                         (-0.0, "0"), (8, "8.00"), (14.88, "14.9"), (0.0229819, "0.0230"),
                                         (-0.0261844, "-0.0262"), (999.6, "1000"), (0.9996, "1.00"),
                                         (0.000123456, "0.000123"), (0.0000123456, "1.23e-05"),
                                         (-1234567.0, "-1.23e+06"), (123456.0, "123000")])
def test_three_significant_digits(value, text):
    print(f"formatting {value!r}")
    assert datasheet.significant(value) == text


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.32", None, True])
def test_figure_not_a_finite_number_refused(value):
    print(f"formatting {value!r}")
    with pytest.raises(GiselError, match="a figure of the page is"):
        datasheet.significant(value)


def significant_digits(text: str) -> int:
    """The digits of a plain decimal figure, without its sign and leading zeros."""
    return len(text.lstrip("-").replace(".", "").lstrip("0"))


def test_page_figures_to_three_digits(sheets, libraries):
    print("reading the cells of the delay table of gisel_fa_1")
    (grid,) = [artist for artist in sheets["gisel_fa_1"].blocks["delay"] if isinstance(artist, datasheet.Grid)]
    shown = [[text.get_text() for text in row] for row in grid.cells]
    rows = datasheet.figures("gisel_fa_1", libraries)
    assert len(shown) == len(rows) + 1
    for row, line in zip(rows, shown[1:]):
        values = (row.slew, row.load, row.rise, row.fall, row.rise_transition, row.fall_transition, row.energy)
        assert line[:2] == [row.corner, row.arc]
        for text, value in zip(line[2:], values, strict=True):
            assert significant_digits(text) == 3, text
            assert float(text) == pytest.approx(value, rel=5e-3), text


@pytest.mark.parametrize("name, block", [("gisel_fa_1", "delay"), ("gisel_carry2_1", "leakage"),
                                         ("gisel_carry2_1", "pins")])
def test_cell_texts_inside_their_table(sheets, name, block):
    print(f"measuring the cell texts of the {block} table of {name}")
    sheet = sheets[name]
    (grid,) = [artist for artist in sheet.blocks[block] if isinstance(artist, datasheet.Grid)]
    frame = grid.get_window_extent(sheet.renderer)
    for row in grid.cells:
        boxes = [text.get_window_extent(sheet.renderer) for text in row]
        assert all(frame.x0 < box.x0 and box.x1 < frame.x1 and frame.y0 < box.y0 and box.y1 < frame.y1
                   for box in boxes), [text.get_text() for text in row]
        assert all(left.x1 < right.x0 for left, right in zip(boxes, boxes[1:])), [text.get_text() for text in row]
