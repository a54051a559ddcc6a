"""Bad input to gisel build"""

import pytest

from gisel import build, cells
from gisel.cells import inv
from gisel.device import mos
from gisel.tech import NFET, GiselError


def run(tmp_path, capsys, *arguments):
    status = build.main(["--out", str(tmp_path / "out"), *arguments])
    return status, capsys.readouterr().err


def test_build_writes_every_view(tmp_path, capsys):
    print("building gisel_inv_1 and gisel_tap_1")
    status, _ = run(tmp_path, capsys, "--cells", "gisel_inv_1", "gisel_tap_1")
    out = tmp_path / "out"
    assert status == 0
    for path in ("gds/gisel_inv_1.gds", "lef/gisel_inv_1.lef", "spice/gisel_inv_1.spice",
                 "lef/gisel_tech.lef", "lef/gisel_site.lef", "flow/tracks.tcl", "gds/gisel_tap_1.gds"):
        assert (out / path).is_file(), path


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("--cells", "gisel_inv_1", "gisel_nor3_1"), "unknown cell 'gisel_nor3_1'"),
        (("--cells", "gisel_inv_3"), "gisel_inv has no drive 3"),
        (("--cells", "gisel_fill_3"), "gisel_fill has no width 3"),
        (("--pdk", "nokit"), "not 'nokit'"),
    ],
)
def test_bad_input_writes_nothing(tmp_path, capsys, arguments, message):
    print(f"refusing {' '.join(arguments)}")
    status, error = run(tmp_path, capsys, *arguments)
    assert status == 2
    assert message in error
    assert not (tmp_path / "out").exists()


def test_kit_from_environment(tmp_path, capsys, monkeypatch):
    print("refusing PDK=nokit from the environment")
    monkeypatch.setenv("PDK", "nokit")
    status, error = run(tmp_path, capsys)
    assert status == 2 and "nokit" in error
    assert not (tmp_path / "out").exists()


def test_short_gate_refused_in_a_plan(tmp_path, capsys, monkeypatch):
    print("refusing an inverter plan with L below 0.5 um")
    monkeypatch.setattr(inv, "GATE_L", 0.45)
    status, error = run(tmp_path, capsys, "--cells", "gisel_inv_1")
    assert status == 2 and "below the thick-oxide minimum" in error
    assert not (tmp_path / "out").exists()
    with pytest.raises(GiselError):
        mos(NFET, 0.75, 0.45)


def test_cell_names():
    print("listing the cells")
    assert [plan.name for plan in cells.all_plans()] == list(cells.CELLS)
