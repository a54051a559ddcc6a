"""Thick-oxide device generator"""

import pytest

from gisel import device, tech
from gisel.tech import GiselError


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_fingers_and_columns(fingers):
    print(f"drawing an nfet of {fingers} fingers")
    mos = device.mos(tech.NFET, 0.75, 0.5, fingers)
    assert len(mos.gates) == fingers
    assert [column.terminal for column in mos.columns] == ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    assert all(x1 - x0 == 500 for x0, x1 in mos.gates)
    pitches = {mos.gates[index + 1][0] - mos.gates[index][0] for index in range(fingers - 1)}
    assert pitches <= {780}


def test_width_and_length():
    print("checking W and L of a drawn pfet")
    mos = device.mos(tech.PFET, 1.5, 0.6, 1)
    assert (mos.w, mos.l) == (1.5, 0.6)
    diffusion = [rect for rect in mos.rects() if rect[0] == tech.LAYER.DIFF]
    assert diffusion == [(tech.LAYER.DIFF, 0, 0, mos.width_nm, 1500)]


@pytest.mark.parametrize("w, per_column", [(0.42, 1), (0.75, 2), (1.5, 4), (0.965, 2), (0.97, 3)])
def test_contact_counts(w, per_column):
    print(f"counting contacts at W = {w} um")
    mos = device.mos(tech.NFET, w, 0.5, 2)
    assert all(len(column.contacts) == per_column for column in mos.columns)
    assert mos.contacts == 3 * per_column
    for column in mos.columns:
        assert column.contacts[0][0] >= tech.rule("licon.5c")
        assert mos.w_nm - column.contacts[-1][1] >= tech.rule("licon.5c")


def test_contacts_clear_of_gates():
    print("checking licon to gate spacing")
    mos = device.mos(tech.NFET, 0.75, 0.5, 4)
    for column in mos.columns:
        for x0, x1 in mos.gates:
            assert column.x1 + tech.rule("licon.11") <= x0 or x1 + tech.rule("licon.11") <= column.x0


def test_grid_snap():
    print("snapping W to the 5 nm grid")
    mos = device.mos(tech.NFET, 0.7512, 0.5, 1)
    assert mos.w_nm == 750
    assert all(value % 5 == 0 for rect in mos.rects() for value in rect[1:])


def test_component_named_by_size():
    print("drawing a device component")
    mos = device.mos(tech.PFET, 1.5, 0.5, 2)
    component = mos.component()
    assert component.name == "pfet_g5v0d10v5_w1500_l500_nf2"


@pytest.mark.parametrize(
    "model, w, l, fingers, message",
    [
        (tech.NFET, 0.75, 0.495, 1, "below the thick-oxide minimum"),
        (tech.NFET, 0.415, 0.5, 1, "below the minimum"),
        (tech.NFET, 0.75, 0.5, 0, "fingers"),
        ("sky130_fd_pr__nfet_01v8", 0.75, 0.5, 1, "unknown device"),
    ],
)
def test_bad_devices(model, w, l, fingers, message):
    print(f"refusing {model} W={w} L={l} fingers={fingers}")
    with pytest.raises(GiselError, match=message):
        device.mos(model, w, l, fingers)


def test_limits_themselves_pass():
    print("drawing at exactly W = 0.42 um and L = 0.5 um")
    mos = device.mos(tech.NFET, 0.42, 0.5, 1)
    assert (mos.w_nm, mos.l_nm) == (420, 500)
