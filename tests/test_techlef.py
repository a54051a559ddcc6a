"""Technology LEF, site LEF and track tests"""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from gisel import cells, tech, template
from gisel.tech import GiselError
from gisel.views import header, lef
from gisel.views.techlef import site_lef, tech_lef, tracks_tcl

KIT_TECH_LEF = Path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
PROBLEM = re.compile(r"warning|error", re.IGNORECASE)


def blocks(lef: str, keyword: str) -> dict[str, list[list[str]]]:
    """Statements of every `keyword NAME ... END NAME` block, split into tokens."""
    text = re.sub(r"#.*", "", lef)
    found = {}
    for match in re.finditer(rf"^\s*{keyword} (\S+)(.*?)^\s*END \1\s*$", text, re.M | re.S):
        body = match.group(2).split(";")
        found[match.group(1)] = [statement.split() for statement in body if statement.split()]
    return found


def statement_key(tokens: list[str]) -> str:
    """Keyword of a statement, with its second word where that names a kind (ENCLOSURE BELOW)."""
    if len(tokens) > 1 and tokens[0] in ("ENCLOSURE", "RESISTANCE", "CAPACITANCE") \
            and tokens[1].isalpha():
        return " ".join(tokens[:2])
    return tokens[0]


def values(tokens: list[str]) -> list:
    parsed = []
    for token in tokens:
        try:
            parsed.append(round(float(token), 12))
        except ValueError:
            parsed.append(token)
    return parsed


def via_rects(statements: list[list[str]]) -> dict[str, list]:
    """Rectangle of each layer of a fixed via."""
    assert [tokens[0] for tokens in statements] == ["LAYER", "RECT"] * 3, statements
    return {layer[1]: values(rect[1:]) for layer, rect in zip(statements[::2], statements[1::2])}


def kit_tech_lef() -> str:
    path = Path(os.environ.get("PDK_ROOT", "")) / tech.KIT / KIT_TECH_LEF
    assert path.is_file(), f"the kit's technology LEF is missing: {path}"
    return path.read_text()


def run_openroad(script: Path) -> tuple[str, list[str]]:
    """Run a Tcl script in OpenROAD; return its output and every warning or error line."""
    binary = shutil.which("openroad")
    assert binary, "openroad is not on PATH"
    result = subprocess.run([binary, "-exit", "-no_init", str(script)], cwd=script.parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    if result.returncode != 0:
        problems.append(f"openroad exited with {result.returncode}")
    return output, problems


def write_views(folder: Path) -> None:
    (folder / "tech.lef").write_text(tech_lef())
    (folder / "site.lef").write_text(site_lef())
    (folder / "tracks.tcl").write_text(tracks_tcl())
    for plan in cells.all_plans():
        (folder / f"{plan.name}.lef").write_text(lef.macro(plan, plan.layout()))


def test_header_lines():
    print("checking the first line of every view")
    assert tech_lef().splitlines()[0] == header("#")
    assert site_lef().splitlines()[0] == header("#")
    assert tracks_tcl().splitlines()[0] == header("#")


def test_tech_lef_tracks_equal_template():
    print("comparing tech LEF tracks with the row template")
    layers = blocks(tech_lef(), "LAYER")
    routing = {name for name, body in layers.items() if ["TYPE", "ROUTING"] in body}
    assert routing == set(template.TRACKS)
    for name, tracks in template.TRACKS.items():
        body = {statement_key(tokens): tokens for tokens in layers[name]}
        assert body["DIRECTION"] == ["DIRECTION", tracks.direction]
        assert values(body["PITCH"]) == ["PITCH", tracks.pitch]
        assert values(body["OFFSET"]) == ["OFFSET", tracks.offset]


def test_tracks_tcl_equal_template():
    print("comparing make_tracks lines with the row template")
    lines = [line.split() for line in tracks_tcl().splitlines()[1:]]
    assert [line[1] for line in lines] == list(template.TRACKS)
    for line in lines:
        assert line[0] == "make_tracks"
        tracks = template.TRACKS[line[1]]
        options = dict(zip(line[2::2], values(line[3::2])))
        assert options == {"-x_offset": tracks.offset, "-x_pitch": tracks.pitch,
                           "-y_offset": tracks.offset, "-y_pitch": tracks.pitch}


@pytest.mark.parametrize("view", [site_lef, tech_lef], ids=["site LEF", "tech LEF"])
def test_lefs_hold_both_sites(view):
    print(f"checking the sites of the {view.__name__.replace('_', ' ')}")
    sites = blocks(view(), "SITE")
    assert list(sites) == ["gisel_site", "gisel_site_dbl"]
    single = sorted(values(tokens) for tokens in sites["gisel_site"])
    assert single == sorted([["CLASS", "CORE"], ["SYMMETRY", "Y"], ["SIZE", 0.48, "BY", 4.07]])
    double = sorted(values(tokens) for tokens in sites["gisel_site_dbl"])
    assert double == sorted([["CLASS", "CORE"], ["SYMMETRY", "Y"], ["SIZE", 0.48, "BY", 8.14]])
    assert [template.SITE_WIDTH, template.ROW_HEIGHT, template.DOUBLE_ROW_HEIGHT] == [0.48, 4.07, 8.14]


def test_layer_names_are_the_kits():
    print("checking tech LEF layer names against the kit")
    kit_layers = set(blocks(kit_tech_lef(), "LAYER"))
    named = set(re.findall(r"^\s*LAYER (\S+)", tech_lef(), re.M))
    assert named - kit_layers == set()
    assert {"nwell", "pwell", "li1", "met5", "mcon", "via4"} <= named


def pwl(tokens: list[str]) -> list[tuple[float, float]]:
    """Points of `KEY PWL ( ( x y ) ... )`."""
    points = re.fullmatch(r"PWL \( ((?:\( \S+ \S+ \) )+)\)", " ".join(map(str, tokens[1:])))
    assert points, f"cannot read {' '.join(tokens)}"
    numbers = [float(token) for token in points.group(1).split() if token not in "()"]
    return list(zip(numbers[::2], numbers[1::2]))


# ratios with no diode on the net, which the kit gives only as the first point of its PWL tables
NO_DIODE = {"ANTENNASIDEAREARATIO": "ANTENNADIFFSIDEAREARATIO", "ANTENNAAREARATIO": "ANTENNADIFFAREARATIO"}


def test_layer_values_equal_the_kits():
    print("comparing widths, spacings, areas, R, C and antenna ratios with the kit")
    kit_layers = blocks(kit_tech_lef(), "LAYER")
    for name, body in blocks(tech_lef(), "LAYER").items():
        kit = {statement_key(tokens): values(tokens) for tokens in kit_layers[name]}
        for tokens in body:
            key = statement_key(tokens)
            if key in ("DIRECTION", "PITCH", "OFFSET"):
                continue
            if key in NO_DIODE:
                assert values(tokens)[1] == pwl(kit[NO_DIODE[key]])[0][1], f"{name} {key}"
            elif key == "ANTENNAMODEL" and key not in kit:
                assert tokens == ["ANTENNAMODEL", "OXIDE1"], name
            else:
                assert values(tokens) == kit[key], f"{name} {key}"


def test_antenna_ratios_read_back():
    print("reading the written antenna ratios back and comparing them with the kit's rules")
    written_lef = tech_lef()
    layers = blocks(written_lef, "LAYER")
    kit_layers = blocks(kit_tech_lef(), "LAYER")
    names = [layer.name for layer in tech.ROUTING_LAYERS] + [cut.name for cut in tech.CUT_LAYERS]
    assert sorted(tech.ANTENNA_RULES) == sorted(names)
    for name in names:
        rule = tech.ANTENNA_RULES[name]
        body = {statement_key(tokens): tokens for tokens in layers[name]}
        kit = {statement_key(tokens): tokens for tokens in kit_layers[name]}
        ratio = "SIDEAREARATIO" if name in template.TRACKS else "AREARATIO"
        print(f"  {name}: {rule.name}, {rule.ratio} without a diode")
        assert body["ANTENNAMODEL"] == ["ANTENNAMODEL", "OXIDE1"]
        assert float(body[f"ANTENNA{ratio}"][1]) == rule.ratio
        written = pwl(body[f"ANTENNADIFF{ratio}"])
        assert written == pwl(kit[f"ANTENNADIFF{ratio}"]), name
        assert written[0] == (0.0, rule.ratio)
        assert f"# {rule.name}" in written_lef.split(f"LAYER {name}\n")[1].split(f"END {name}")[0]


def test_missing_antenna_rule_refused(monkeypatch):
    print("refusing a tech LEF with no antenna rule for via2")
    monkeypatch.delitem(tech.ANTENNA_RULES, "via2")
    with pytest.raises(GiselError, match="no antenna rule for via2"):
        tech_lef()


def test_fixed_vias_equal_the_kits():
    print("comparing fixed vias with the kit's vias along the preferred direction")
    kit_vias = blocks(kit_tech_lef(), "VIA")
    vias = blocks(tech_lef(), "VIA")
    assert set(vias) == {cut.via for cut in tech.CUT_LAYERS}
    for name, body in vias.items():
        kit = kit_vias[f"{name}_PR"]
        assert body[0][0] == kit[0][0] == "DEFAULT"
        assert via_rects([body[0][1:]] + body[1:]) == via_rects([kit[0][1:]] + kit[1:]), name


def test_track_limits(monkeypatch):
    print("checking track width and pitch limits on met1")
    met1 = template.TRACKS["met1"]
    width, spacing = tech.RULES["m1.1"].um, tech.RULES["m1.2"].um

    monkeypatch.setitem(template.TRACKS, "met1", replace(met1, width=width, pitch=width + spacing))
    tech_lef()
    tracks_tcl()

    monkeypatch.setitem(template.TRACKS, "met1", replace(met1, pitch=width + spacing - 0.005))
    with pytest.raises(GiselError, match="pitch"):
        tech_lef()

    monkeypatch.setitem(template.TRACKS, "met1", replace(met1, width=width - 0.005))
    with pytest.raises(GiselError, match="width"):
        tracks_tcl()


def test_missing_or_garbled_tracks(monkeypatch):
    print("checking that missing or garbled tracks are refused")
    monkeypatch.setitem(template.TRACKS, "met3", replace(template.TRACKS["met3"], direction="VERTICLE"))
    with pytest.raises(GiselError, match="direction"):
        tech_lef()

    monkeypatch.delitem(template.TRACKS, "met3")
    with pytest.raises(GiselError, match="no tracks on met3"):
        tracks_tcl()


def test_openroad_reads_lefs_and_tracks(tmp_path):
    print("reading tech LEF, site LEF and tracks in OpenROAD")
    write_views(tmp_path)
    (tmp_path / "top.v").write_text("module top ();\nendmodule\n")
    width = template.width_of(10)
    height = round(10 * template.ROW_HEIGHT, 3)
    (tmp_path / "read.tcl").write_text(f"""\
read_lef tech.lef
read_lef site.lef
foreach cell {{{" ".join(cells.CELLS)}}} {{
  read_lef $cell.lef
}}
set db [ord::get_db]
foreach lib [$db getLibs] {{
  foreach master [$lib getMasters] {{
    foreach pin [$master getMTerms] {{
      if {{[$pin hasDefaultAntennaModel]}} {{
        puts "antenna model [$master getName] [$pin getName]"
      }}
    }}
  }}
}}
foreach layer [[$db getTech] getLayers] {{
  if {{[$layer hasDefaultAntennaRule]}} {{
    puts "antenna rule [$layer getName]"
  }}
}}
foreach lib [$db getLibs] {{
  foreach site [$lib getSites] {{
    puts "site [$site getName] [$site getWidth] [$site getHeight] [$site getClass] [$site getSymmetryY]"
  }}
}}
read_verilog top.v
link_design top
initialize_floorplan -die_area {{0 0 {width} {height}}} -core_area {{0 0 {width} {height}}} -site {template.SITE_NAME}
source tracks.tcl
foreach grid [[ord::get_db_block] getTrackGrids] {{
  puts "tracks [[$grid getTechLayer] getName] [$grid getGridPatternX 0] [$grid getGridPatternY 0]"
}}
""")
    output, problems = run_openroad(tmp_path / "read.tcl")
    assert problems == [], output

    print("checking what OpenROAD read")
    lines = output.splitlines()
    models = sorted(line.split()[2:] for line in lines if line.startswith("antenna model "))
    # every input, and a tie cell's output, which holds the gate of its other device
    gated = sorted([plan.name, port.name] for plan in cells.all_plans() for port in plan.inputs + plan.outputs
                   if plan.gate_area(port.name) > 0)
    assert all(port in gated for plan in cells.all_plans() for port in ([plan.name, p.name] for p in plan.inputs))
    assert models == gated, output
    rules = sorted(line.split()[2] for line in lines if line.startswith("antenna rule "))
    assert rules == sorted(tech.ANTENNA_RULES), output
    nm = tech.LEF_DATABASE_UNITS
    for site in template.SITES:
        line = f"site {site.name} {round(site.width * nm)} {round(site.height * nm)} CORE 1"
        assert line in output.splitlines(), output
    found = {line.split()[1]: line.split()[2:] for line in output.splitlines() if line.startswith("tracks ")}
    assert set(found) == set(template.TRACKS), output
    for name, tracks in template.TRACKS.items():
        offset, pitch = round(tracks.offset * nm), round(tracks.pitch * nm)
        assert [int(found[name][index]) for index in (0, 2, 3, 5)] == [offset, pitch, offset, pitch]


def test_openroad_places_double_height_cells(tmp_path):
    from test_template import bare_plan
    plan = bare_plan(rows=2, sites=6)
    inverter = cells.get("gisel_inv_1")
    print(f"placing two {plan.name} and two gisel_inv_1 on four gisel_site rows in OpenROAD")
    (tmp_path / "tech.lef").write_text(tech_lef())
    (tmp_path / "site.lef").write_text(site_lef())
    for cell in (plan, inverter):
        (tmp_path / f"{cell.name}.lef").write_text(lef.macro(cell, cell.layout()))
    (tmp_path / "top.v").write_text(f"module top ();\n  {plan.name} d0 ();\n  {plan.name} d1 ();\n"
                                    "  gisel_inv_1 i0 ();\n  gisel_inv_1 i1 ();\nendmodule\n")
    height = round(4 * template.ROW_HEIGHT, 3)
    (tmp_path / "place.tcl").write_text(f"""\
read_lef tech.lef
read_lef site.lef
read_lef {plan.name}.lef
read_lef gisel_inv_1.lef
set master [[ord::get_db] findMaster {plan.name}]
puts "master [$master getName] [$master getWidth] [$master getHeight] [[$master getSite] getName]"
read_verilog top.v
link_design top
initialize_floorplan -die_area {{0 0 9.6 {height}}} -core_area {{0 0 9.6 {height}}} -site {template.SITE_NAME}
set x 100
foreach inst [[ord::get_db_block] getInsts] {{
  $inst setLocation $x 4500
  $inst setPlacementStatus PLACED
  incr x 1000
}}
detailed_placement
check_placement
foreach inst [[ord::get_db_block] getInsts] {{
  puts "inst [$inst getName] [$inst getOrient] [$inst getLocation]"
}}
""")
    output, problems = run_openroad(tmp_path / "place.tcl")

    # the cells have no Liberty here, which OpenROAD warns of once for each master
    unlinked = [f"[WARNING ORD-2011] LEF master {name} has no liberty cell." for name in (plan.name, "gisel_inv_1")]
    assert sorted(problems) == sorted(unlinked), output
    assert f"master {plan.name} 2880 8140 gisel_site_dbl" in output.splitlines(), output

    print("checking that each double-height cell sits on a row pair with VGND at its bottom and top")
    placed = {line.split()[1]: (line.split()[2], int(line.split()[3]), int(line.split()[4]))
              for line in output.splitlines() if line.startswith("inst ")}
    assert sorted(placed) == ["d0", "d1", "i0", "i1"], output
    for name, (orient, x, y) in placed.items():
        print(f"  {name}: {orient} at ({x}, {y})")
        assert x % 480 == 0 and orient in ("R0", "MX", "MY", "R180"), name
        assert y % (8140 if name.startswith("d") else 4070) == 0, name


def test_openroad_problems_are_caught(tmp_path):
    print("checking that OpenROAD warnings and errors fail")
    write_views(tmp_path)
    (tmp_path / "twice.tcl").write_text("read_lef tech.lef\nread_lef tech.lef\n")
    output, problems = run_openroad(tmp_path / "twice.tcl")
    assert any("WARNING" in line for line in problems), output

    (tmp_path / "garbled.lef").write_text(tech_lef().replace("TYPE ROUTING", "TYPE ROUTNG", 1))
    (tmp_path / "garbled.tcl").write_text("read_lef garbled.lef\nread_lef site.lef\n")
    output, problems = run_openroad(tmp_path / "garbled.tcl")
    assert "openroad exited with 1" in problems, output
