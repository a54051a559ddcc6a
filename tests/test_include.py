"""Model include of the thick-oxide devices"""

import re
import shutil
from pathlib import Path

import pytest

from gisel import cells
from gisel.characterise import flow, include
from gisel.corners import SPEC_CORNERS, TYPICAL
from gisel.tech import KIT, GiselError
from gisel.views import spice

CORNER = SPEC_CORNERS[TYPICAL]
PLAN = cells.get("gisel_inv_1")


def kit() -> Path:
    return include.kit_folder()


# the include's text

def test_include_holds_the_two_devices_and_the_section():
    text = include.include_text(CORNER.process)
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)
    print(f"the {CORNER.process} include holds {len(text.splitlines())} lines and subcircuits {subcircuits}")
    assert subcircuits == list(include.DEVICES)
    assert not re.search(r"^\.(lib|include)\b", text, re.MULTILINE | re.IGNORECASE)
    for name in ("corner_factor", "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5", "mismatch_factor"):
        assert re.search(rf"\b{name}\b\s*=", text), name


def test_include_written_once(tmp_path):
    first = include.write("ss", tmp_path)
    stamp = first.stat().st_mtime_ns
    again = include.write("ss", tmp_path)
    print(f"wrote {first.name} and wrote it again unchanged")
    assert again == first and first.name == f"{KIT}_ss.spice" and again.stat().st_mtime_ns == stamp


# refusals

def copy_kit(target: Path) -> Path:
    """A copy of the kit files that the include reads, under a kit folder of its own."""
    folder = target / KIT / include.COMBINED
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(kit() / include.LIBRARY, folder / include.LIBRARY)
    for path in (kit() / "continuous").glob("*.spice"):
        if path.name.startswith(("parameters_", "models_global", "models_fet")):
            shutil.copy(path, folder / "continuous" / path.name)
    return folder


def test_missing_kit_file_refused(tmp_path):
    folder = copy_kit(tmp_path)
    (folder / "continuous" / "parameters_fet_tt.spice").unlink()
    print("refusing a kit without continuous/parameters_fet_tt.spice")
    with pytest.raises(GiselError, match="parameters_fet_tt.spice is missing"):
        include.include_text("tt", folder)


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(GiselError, match="PDK_ROOT is not set"):
        include.kit_folder()


def test_other_kit_root_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GiselError, match="no model library"):
        include.kit_folder()


@pytest.mark.parametrize("file, old, new, words", [
    (include.LIBRARY, ".endl tt", ".end tt", "no section '.lib tt'"),
    (include.LIBRARY, ".include continuous/models_fet.spice\n", "", "does not include"),
    (include.LIBRARY, ".include continuous/parameters_cap_nom.spice\n", "", "lacks parameters_cap"),
    ("continuous/models_fet.spice", ".ends sky130_fd_pr__nfet_g5v0d10v5", ".ends", "holds 0 subcircuits"),
    ("continuous/models_fet.spice", ".ends sky130_fd_pr__pfet_g5v0d10v5", "* cut", "holds 0 subcircuits"),
])
def test_garbled_kit_refused(tmp_path, file, old, new, words):
    folder = copy_kit(tmp_path)
    path = folder / file
    text = path.read_text()
    section = None
    if file == include.LIBRARY:
        section = re.search(r"^\.lib tt\n.*?^\.endl tt", text, re.MULTILINE | re.DOTALL)
    if section:
        text = text[:section.start()] + section.group(0).replace(old, new, 1) + text[section.end():]
    else:
        assert old in text
        text = text.replace(old, new, 1)
    path.write_text(text)
    print(f"refusing {file} with '{old.strip()}' changed: {words}")
    with pytest.raises(GiselError, match=words):
        include.include_text("tt", folder)


NETLIST = """* probe netlist
.subckt probe A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
C0 A VGND 1.2e-16
R0 Y Y2 12.5
{extra}
.ends probe
"""


@pytest.mark.parametrize("extra, words", [
    ("", None),
    ("X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "sky130_fd_pr__nfet_01v8 device"),
    ("X2 Y A VGND VNB sky130_fd_pr__esd_nfet_g5v0d10v5 w=0.75 l=0.6", "esd_nfet_g5v0d10v5 device"),
    ("D0 VGND Y sky130_fd_pr__diode_pw2nd_05v5 area=1", "kind D"),
    ("M0 Y A VGND VNB nhv_model w=0.75 l=0.5", "kind M"),
    ("C1 Y VGND sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "C1 names a model"),
    ("C1 Y VGND", "C1 names a model or has no value"),
])
def test_netlist_devices(tmp_path, extra, words):
    path = tmp_path / "probe.spice"
    path.write_text(NETLIST.format(extra=extra))
    print(f"netlist with '{extra}': {'accepted' if words is None else 'refused'}")
    if words is None:
        include.check_netlist(path)
    else:
        with pytest.raises(GiselError, match=words):
            include.check_netlist(path)


def test_netlist_of_own_subcircuits_accepted(tmp_path):
    path = tmp_path / "block.spice"
    top = ".subckt top A Y VGND VNB VPB VPWR\nXI A Y VGND VNB VPB VPWR probe\n.ends\n"
    path.write_text(NETLIST.format(extra="") + top)
    include.check_netlist(path)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(GiselError, match="no extracted netlist"):
        include.check_netlist(tmp_path / "gisel_inv_1.spice")


def test_characterised_netlist_is_checked(tmp_path):
    (tmp_path / f"{PLAN.name}.spice").write_text(spice.schematic(PLAN).replace(
        "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_01v8"))
    print("refusing to characterise an inverter drawn with the thin-oxide nfet")
    with pytest.raises(GiselError, match="nfet_01v8"):
        flow.task(PLAN, CORNER, tmp_path, tmp_path / "models.spice")
