"""Cell datasheets"""

import re
import shutil
from pathlib import Path

import pytest

from gisel import build, datasheet
from gisel import grid as grids
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import GiselError
from gisel.views import liberty

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("gisel_inv_1", "gisel_tap_1")


def liberty_folder() -> Path:
    """The committed lib/ when it holds every corner, else build/lib."""
    for folder in (ROOT / "lib", ROOT / "build" / "lib"):
        if all((folder / f"{liberty.library_name(corner)}.lib").is_file() for corner in SPEC_CORNERS):
            return folder
    pytest.fail("no Liberty file of every corner in lib/ or build/lib; run make lib (or make views)")


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> Path:
    print(f"building the layouts of {', '.join(CELLS)}")
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out), "--cells", *CELLS]) == 0
    return out / "gds"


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
