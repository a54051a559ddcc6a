"""Bad input to gisel characterise and gisel verilog"""

import pytest

from gisel import cli


@pytest.mark.parametrize("corner, message", [
    ("nokit", "unknown corner 'nokit'"),
    ("tt,3.3", "must have three fields"),
    ("tt,3.3V,25", "plain numbers"),
    ("xx,3.3,25", "process 'xx'"),
    ("tt,5.6,25", "supply 5.6 V lies outside"),
    ("tt,3.3,126", "temperature 126.0 C lies outside"),
])
def test_bad_corner_runs_nothing(tmp_path, capsys, corner, message):
    print(f"refusing the corner {corner!r}")
    status = cli.main(["characterise", "--corner", corner, "--out", str(tmp_path / "lib"),
                       "--work", str(tmp_path / "work")])
    error = capsys.readouterr().err
    assert status == 2 and message in error
    assert not (tmp_path / "lib").exists() and not (tmp_path / "work").exists()


def test_bad_cell_and_kit_run_nothing(tmp_path, capsys):
    for arguments, message in ((["--cells", "gisel_nor3_1"], "unknown cell"), (["--pdk", "nokit"], "nokit"),
                               (["--workers", "0"], "at least 1")):
        print(f"refusing {' '.join(arguments)}")
        status = cli.main(["characterise", "--corner", "tt_027C_3v00", "--out", str(tmp_path / "lib"), *arguments])
        assert status == 2 and message in capsys.readouterr().err
        assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--slews", "0.1"], "the input slew index needs at least two points"),
    (["--slews", "0.2", "0.1"], "the input slew index must rise"),
    (["--loads", "0.5", "10"], "leaves 1 to 80 fF per unit of drive"),
    (["--loads", "10", "81"], "leaves 1 to 80 fF per unit of drive"),
])
def test_bad_grid_runs_nothing(tmp_path, capsys, arguments, message):
    print(f"refusing {' '.join(arguments)}")
    status = cli.main(["characterise", "--corner", "tt,3.3,25", "--out", str(tmp_path / "lib"),
                       "--work", str(tmp_path / "work"), *arguments])
    assert status == 2 and message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists() and not (tmp_path / "work").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    print("characterising against a folder with no extracted netlists")
    status = cli.main(["characterise", "--corner", "tt_027C_3v00", "--cells", "gisel_inv_1", "--extracted",
                       str(tmp_path / "none"), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
                       "--models", str(tmp_path / "models")])
    assert status == 1 and "no extracted netlist" in capsys.readouterr().err
    assert not list((tmp_path / "lib").glob("*.lib")) and not (tmp_path / "models").exists()


def test_repeated_corner_runs_nothing(tmp_path, capsys):
    print("refusing tt_027C_3v00 given twice, once by name and once as process, supply and temperature")
    status = cli.main(["characterise", "--corner", "tt_027C_3v00", "--corner", "tt,3.0,27", "--out",
                       str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 2 and "given more than once" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_verilog_without_liberty_fails(tmp_path, capsys):
    print("writing Verilog from a Liberty file that does not exist")
    status = cli.main(["verilog", "--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path / "verilog")])
    assert status == 2 and "no Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "verilog").exists()


def test_chosen_grid_reaches_the_characteriser(tmp_path, capsys, monkeypatch):
    from gisel.characterise import flow
    from gisel.tech import GiselError
    seen = {}

    def characterise(plans, corners, extracted, work, workers, models, slews, loads):
        seen.update(slews=slews, loads=loads)
        raise GiselError("stopped after the grid")

    monkeypatch.setattr(flow, "characterise", characterise)
    print("passing --slews 0.1 0.2 and --loads 2.5 5 10 through to the characteriser")
    status = cli.main(["characterise", "--corner", "tt,3.3,25", "--cells", "gisel_inv_1", "--out",
                       str(tmp_path / "lib"), "--slews", "0.1", "0.2", "--loads", "2.5", "5", "10"])
    assert status == 1 and "stopped after the grid" in capsys.readouterr().err
    assert seen == {"slews": (0.1, 0.2), "loads": (2.5, 5.0, 10.0)}
