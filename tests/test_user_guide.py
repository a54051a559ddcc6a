"""User guide against the row template"""

import re
from pathlib import Path

import pytest

from gisel import cells, tech, template
from gisel.views import lef

GUIDE = Path(__file__).resolve().parents[1] / "doc" / "user_guide.rst"
BODY = "   "
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?!\w|\.\d)")


class GuideError(Exception):
    """A table of the user guide that cannot be read."""


def read_table(text: str, title: str, columns: int) -> dict[str, list[str]]:
    """Return the rows of list-table `title` as {first cell: other cells}, header row dropped."""
    directive = f".. list-table:: {title}"
    lines = text.splitlines()
    if lines.count(directive) != 1:
        raise GuideError(f"expected one '{directive}', found {lines.count(directive)}")
    start = lines.index(directive) + 1

    # skip options
    while start < len(lines) and lines[start].startswith(BODY + ":"):
        start += 1

    # split rows and cells, up to the first unindented line after a blank line
    rows: list[list[str]] = []
    blank = False
    for number, line in enumerate(lines[start:], start + 1):
        if not line.strip():
            blank = True
            continue
        if not line.startswith(BODY) and blank and rows:
            break
        blank = False
        if not line.startswith(BODY):
            raise GuideError(f"line {number}: cannot read {line.strip()!r} in table '{title}'")
        if line.startswith(BODY + "* - "):
            rows.append([line[len(BODY) + 4:].strip()])
        elif line.startswith(BODY + "  - ") and rows:
            rows[-1].append(line[len(BODY) + 4:].strip())
        elif line.startswith(BODY + "    ") and rows and not line[len(BODY) + 4].isspace():
            rows[-1][-1] += " " + line.strip()
        else:
            raise GuideError(f"line {number}: cannot read {line.strip()!r} in table '{title}'")
    if not rows:
        raise GuideError(f"table '{title}' has no rows")

    # check shape
    if len(rows[0]) != columns:
        raise GuideError(f"table '{title}': header {rows[0]!r} does not have {columns} cells")
    table: dict[str, list[str]] = {}
    for row in rows[1:]:
        if len(row) != columns or not all(row):
            raise GuideError(f"table '{title}': row {row!r} does not have {columns} filled cells")
        if row[0] in table:
            raise GuideError(f"table '{title}': row '{row[0]}' appears twice")
        table[row[0]] = row[1:]
    return table


def numbers(text: str) -> list[float]:
    return [float(token) for token in NUMBER.findall(text)]


def nm(values) -> list[int]:
    return [round(value * 1000) for value in values]


def expected() -> dict[str, tuple[list[float], list[str]]]:
    """Numbers, in order, and words that each row of the template table must hold."""
    met1 = template.TRACKS["met1"]
    track_count = round(template.ROW_HEIGHT / met1.pitch)
    signal = template.MET1_SIGNAL_TRACKS
    under_rails = [index for index in range(track_count) if index not in signal]
    overhang = template.WELL_OVERHANG_X
    rows = {
        "Row height": ([template.ROW_HEIGHT, template.ROW_HEIGHT / met1.pitch], []),
        "Site": ([template.SITE_WIDTH, template.ROW_HEIGHT],
                 [template.SITE_NAME, f"symmetry {template.SITE_SYMMETRY}"]),
    }
    for layer, tracks in template.TRACKS.items():
        rows[f"{layer} tracks"] = ([tracks.pitch, tracks.offset, tracks.width], [tracks.direction])

    # the guide writes the signal tracks as one range
    contiguous = list(signal) == list(range(signal[0], signal[-1] + 1))
    rows["met1 signal tracks"] = (
        [signal[0], signal[-1], template.met1_track_y(signal[0]), template.met1_track_y(signal[-1]),
         *under_rails],
        [] if contiguous else ["signal tracks are not one range"])

    rows.update({
        "met1 rails": ([template.MET1_RAIL_WIDTH], ["VGND", "bottom", "VPWR", "top"]),
        "li1 rails": ([template.LI1_RAIL_WIDTH, template.MCON_OFFSET, template.MCON_PITCH], ["mcon"]),
        "n-well": ([*template.NWELL_Y, -overhang, overhang], []),
        "Thick oxide (hvi)": ([*template.HVI_Y, -overhang, overhang], []),
        "hvntm": ([*template.HVNTM_Y], ["whole cell width"]),
        "Implants": ([*template.PSDM_BOTTOM_Y, *template.NSDM_Y, *template.PSDM_TOP_Y], []),
        "Edge keepouts": ([template.POLY_KEEPOUT, template.DIFF_KEEPOUT, template.TAP_KEEPOUT], []),
        "nfet row": ([*template.NFET_DIFF_Y, template.NFET_FINGER_MAX], []),
        "pfet row": ([*template.PFET_DIFF_Y, template.PFET_FINGER_MAX], []),
        "Tap strips": ([*template.PTAP_Y, *template.NTAP_Y, template.TAP_KEEPOUT, template.TAP_KEEPOUT,
                        *template.TAP_PSDM_Y, template.NSDM_Y[1], *template.TAP_NSDM_Y], ["W - "]),
        "Tap pitch": ([template.TAP_PITCH_SITES, template.TAP_PITCH], ["start"]),
        "Row ends": ([template.TAP_END_SITES], ["each end of every row"]),
        "Cell width": ([], ["whole number of sites"]),
    })

    # the double-height cell, its upper row mirrored about the VPWR rail
    double = template.frame(2)
    rails = {net: [y for name, y in double.rails if name == net] for net in ("VGND", "VPWR")}
    rows.update({
        "Double-height site": ([double.site.width, double.site.height, *rails["VPWR"]],
                               [double.site.name, f"symmetry {double.site.symmetry}"]),
        "Double-height rails": ([*rails["VGND"], *rails["VPWR"], template.MET1_RAIL_WIDTH, template.LI1_RAIL_WIDTH],
                                ["VGND", "bottom and top", "VPWR", "mcon"]),
        "Double-height n-well": ([*double.nwell, -overhang, overhang], ["one piece"]),
        "Double-height thick oxide (hvi)": ([*double.hvi, -overhang, overhang], []),
        "Double-height hvntm": ([edge for span in double.hvntm for edge in span], ["whole cell width"]),
        "Double-height implants": ([edge for _, span in double.implants for edge in span],
                                   [layer for layer, _ in double.implants]),
    })

    # gate pitches of the static cells, the contacted one from its rules
    from gisel.cells import layout
    from gisel.tech import rule
    length = 500
    rows["Gate pitch"] = ([layout.GATE_PITCH_SITES * template.SITE_WIDTH, layout.contacted_pitch(length) / 1000,
                           length / 1000, rule("licon.11") / 1000, rule("licon.1") / 1000],
                          ["two sites", "gisel_buf_4", "saves no site"])
    return rows


def differences(table: dict[str, list[str]]) -> list[str]:
    """Every way in which the template table differs from the template module."""
    want = expected()
    problems = [f"row '{item}' is missing" for item in want if item not in table]
    problems += [f"row '{item}' is not in the template" for item in table if item not in want]
    for item in [item for item in table if item in want]:
        text = table[item][0]
        print(f"  {item}: {text}")
        found = numbers(text)
        if nm(found) != nm(want[item][0]):
            problems.append(f"{item}: the guide gives {found}, the template {want[item][0]}")
        for word in want[item][1]:
            if word.lower() not in text.lower():
                problems.append(f"{item}: '{word}' is not in {text!r}")
    return sorted(problems)


def guide_copy(tmp_path: Path, old: str, new: str) -> Path:
    text = GUIDE.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the guide"
    path = tmp_path / "user_guide.rst"
    path.write_text(text.replace(old, new))
    return path


def test_template_table_matches_template():
    print(f"reading the template table of {GUIDE}")
    table = read_table(GUIDE.read_text(), "Row template", 2)
    problems = differences(table)
    print(f"{len(table)} rows compared, {len(problems)} differences")
    assert problems == []


def test_cell_widths_are_whole_sites():
    print("reading the cell table")
    cells = read_table(GUIDE.read_text(), "Cells", 4)
    assert cells, "the cell table is empty"
    for cell, (_, width, _) in cells.items():
        found = numbers(width)
        print(f"  {cell}: {width}")
        assert len(found) == 2 and found[0] == int(found[0]), f"{cell}: cannot read '{width}'"
        assert nm([found[1]]) == nm([template.width_of(int(found[0]))]), f"{cell}: {width}"


@pytest.mark.parametrize("old, new", [
    ("   * - Tap pitch\n     - at", "   * - Tap pitch\n   at"),
    ("   * - Tap pitch\n     - at most 56 sites (26.88 um) from the start of one tap to the start of the next\n",
     "   * - Tap pitch\n"),
    ("     - tracks 1 to 9, at y = 0.555 um to 3.515 um, are free for signals. Tracks 0 and 10 lie\n       under",
     "     - tracks 1 to 9, at y = 0.555 um to 3.515 um, are free for signals. Tracks 0 and 10 lie\n under"),
    ("   * - met2 tracks\n", "   * - met1 tracks\n"),
    (".. list-table:: Row template\n", ".. list-table:: Row layout\n"),
], ids=["marker lost", "value cell lost", "misindented line", "row twice", "table lost"])
def test_garbled_table_fails(tmp_path, old, new):
    print(f"garbling a copy of the guide: {new.splitlines()[0].strip()!r}")
    path = guide_copy(tmp_path, old, new)
    with pytest.raises(GuideError) as error:
        read_table(path.read_text(), "Row template", 2)
    print(f"  refused: {error.value}")


@pytest.mark.parametrize("old, new", [
    ("   * - Tap pitch\n     - at most 56 sites (26.88 um) from the start of one tap to the start of the next\n",
     ""),
    ("at most 56 sites (26.88 um)", "at most 56 sites (26.885 um)"),
    ("at most 56 sites (26.88 um)", "at most 57 sites (26.88 um)"),
    ("y from 1.92 um to 4.40 um, x", "y from 4.40 um to 1.92 um, x"),
    ("pitch 0.37 um, offset 0.185 um", "pitch 0.37 um, offset 0.185um"),
    ("     - vertical, pitch 0.48 um, offset 0.24 um, wire width 0.17 um",
     "     - horizontal, pitch 0.48 um, offset 0.24 um, wire width 0.17 um"),
], ids=["row missing", "one grid step long", "one site more", "order swapped", "unit run on", "direction wrong"])
def test_wrong_table_differs(tmp_path, old, new):
    print(f"changing a copy of the guide: {old.strip()[:40]!r}")
    path = guide_copy(tmp_path, old, new)
    problems = differences(read_table(path.read_text(), "Row template", 2))
    print(f"  differences: {problems}")
    assert problems


def test_antenna_areas_match_the_lefs():
    print("reading the antenna area table")
    table = read_table(GUIDE.read_text(), "Antenna areas", 3)
    assert sorted(table) == ["gisel_inv_1", "gisel_inv_2", "gisel_inv_4"]
    for name, (gate, diffusion) in table.items():
        plan = cells.get(name)
        text = lef.macro(plan, plan.layout())
        written = [float(value) for value in re.findall(r"ANTENNA(?:GATE|DIFF)AREA ([\d.]+) ;", text)]
        print(f"  {name}: the guide gives {gate} and {diffusion}, the LEF {written}")
        assert numbers(gate) + numbers(diffusion) == written


LAYER_ROWS = {
    "li1": ["li1"],
    "mcon": ["mcon"],
    "met1 to met5": ["met1", "met2", "met3", "met4", "met5"],
    "via to via4": ["via", "via2", "via3", "via4"],
}


def test_antenna_ratios_match_the_rules():
    print("reading the antenna ratio table")
    table = read_table(GUIDE.read_text(), "Antenna ratios", 4)
    assert sorted(table) == sorted(LAYER_ROWS)
    assert sorted(layer for layers in LAYER_ROWS.values() for layer in layers) == sorted(tech.ANTENNA_RULES)
    for row, (names, bare, diode) in table.items():
        print(f"  {row}: {names}, {bare}, {diode}")
        for layer in LAYER_ROWS[row]:
            rule = tech.ANTENNA_RULES[layer]
            assert numbers(bare) == [rule.ratio]
            assert numbers(diode) == [rule.ratio + rule.diode_bonus, rule.diode_factor]
        rules = [tech.ANTENNA_RULES[layer].name for layer in LAYER_ROWS[row]]
        assert names == " to ".join(dict.fromkeys([rules[0], rules[-1]]))


def test_corner_table_matches_the_characteriser():
    from gisel.corners import SPEC_CORNERS
    print("reading the corner table")
    table = read_table(GUIDE.read_text(), "Corners", 4)
    assert sorted(table) == sorted(SPEC_CORNERS)
    for name, (process, vdd, temp) in table.items():
        corner = SPEC_CORNERS[name]
        print(f"  {name}: {process}, {vdd} V, {temp} C")
        assert (process, float(vdd), float(temp)) == (corner.process, corner.vdd, corner.temp)


def test_characterisation_table_matches_the_characteriser():
    from gisel import corners, grid
    from gisel.characterise import deck, flow
    print("reading the characterisation table")
    text = GUIDE.read_text()
    table = {item: cells[0] for item, cells in read_table(text, "Characterisation", 2).items()}
    assert numbers(table["Input slew index"]) == list(grid.SLEWS_NS)
    assert numbers(table["Load index"]) == list(grid.LOADS_FF)
    assert numbers(table["Delay"]) == [grid.DELAY_THRESHOLD * 100] * 2
    assert numbers(table["Transition"]) == [grid.SLEW_LOW * 100, grid.SLEW_HIGH * 100]
    assert numbers(table["Input waveform"]) == [round(grid.SLEW_HIGH - grid.SLEW_LOW, 3)]
    centre = grid.grid(1).probes()[-1]
    assert numbers(table["Side states"]) == [grid.SLEWS_NS[centre[0]], grid.LOADS_FF[centre[1]]]
    assert centre == grid.STATED

    # settling, deck size and corner limits in the text
    settle = f"settle for {deck.SETTLE_NS:g} ns plus {deck.SETTLE_NS_PER_FF:g} ns per fF"
    limits = (f"between {corners.VDD_RANGE[0]:g} V and {corners.VDD_RANGE[1]:g} V and the temperature between "
              f"{corners.TEMP_RANGE[0]:g} C and")
    within = f"within {flow.SETTLED * 100:g} % of the supply"
    for phrase in (settle, within, f"at most {deck.MAX_TRANSIENTS} transients", limits):
        print(f"  looking for '{phrase}'")
        assert phrase in " ".join(text.split())


def table_devices(cell: str) -> list[str]:
    """Device names in a cell of the carry device table, with ranges such as MT0 to MT6 expanded."""
    names = []
    for match in re.finditer(r"\b(M[A-Z]+)(\d+) to (M[A-Z]+)(\d+)|\b(M[A-Z_]+\d*)\b", cell):
        if match.group(5):
            names.append(match.group(5))
        else:
            names += [f"{match.group(1)}{k}" for k in range(int(match.group(2)), int(match.group(4)) + 1)]
    return names


def test_carry_device_table_matches_plan():
    plan = cells.get("gisel_carry2_1")
    devices = {device.name: device for device in plan.devices}
    rows = read_table(GUIDE.read_text(), "Carry stage devices", 4)
    listed = []
    for first, (model, width, fingers) in rows.items():
        names = table_devices(first)
        assert names, first
        for name in names:
            print(f"checking {name} against the plan")
            device = devices[name]
            assert device.model.split("__")[1].startswith(model), (name, model)
            assert float(width) == pytest.approx(device.w), name
            assert int(fingers.split()[0]) == device.fingers, name
        listed += names
    assert sorted(listed) == sorted(devices)


def test_step_control_table_matches_the_characteriser():
    from gisel.characterise import accuracy, deck
    print("reading the step control table")
    table = {item: cells[0] for item, cells in read_table(GUIDE.read_text(), "Step control", 2).items()}

    # the tolerances are written as 1e-16 and the like
    def numbers(text: str) -> list[float]:
        return [float(token) for token in re.findall(r"(?<![\w.])\d+(?:\.\d+)?(?:e-?\d+)?(?![\w.])", text)]

    step, reference = deck.STEP, deck.REFERENCE
    assert numbers(table["Time step"]) == [step.tstep_ps, step.tmax_ps]
    assert numbers(table["Tolerances"]) == [1e-4, step.trtol, step.chgtol]
    assert numbers(table["Reference"]) == [reference.tmax_ps, reference.trtol, reference.chgtol]
    assert numbers(table["Agreement"]) == [accuracy.TIME_S * 1e12, accuracy.TIME_SHARE * 100,
                                           accuracy.CHARGE_SHARE * 100]


def test_static_device_table_matches_plans():
    rows = read_table(GUIDE.read_text(), "Static cell devices", 4)
    listed = []
    for first, (model, width, fingers) in rows.items():
        names = re.findall(r"\bgisel_[a-z0-9]+_\d+\b", first)
        devices = table_devices(first.split("(", 1)[1])
        counts = [int(value) for value in numbers(fingers)]
        assert names and devices and len(counts) in (1, len(names)), first
        for name, count in zip(names, counts * len(names) if len(counts) == 1 else counts):
            plan = {device.name: device for device in cells.get(name).devices}
            for device_name in devices:
                print(f"checking {name} {device_name} against the plan")
                device = plan[device_name]
                assert device.model.split("__")[1].startswith(model), (name, device_name)
                assert float(width) == pytest.approx(device.w), (name, device_name)
                assert device.fingers == count, (name, device_name)
                listed.append((name, device_name))
    static = ("nand2", "buf", "tiehi", "tielo", "fa")
    expected = [(name, device.name) for name in cells.CELLS if cells.get(name).family in static
                for device in cells.get(name).devices]
    assert sorted(listed) == sorted(expected)
