import pytest

from leaps.cdac import GROUP_UNITS
from leaps.measure import MeasureError
from leaps.switching import read_capacitors, search_energy

UNIT = 6e-15
VDD = 1.2


def ideal_array():
    return {tuple(sorted((name, "top"))): units * UNIT for name, units in GROUP_UNITS.items()}


@pytest.mark.parametrize("fraction", [0.002, 0.1, 0.4, 0.61, 0.998])
def test_search_finds_the_floor_code(fraction):
    code, energy = search_energy(ideal_array(), VDD, fraction * VDD)
    assert code == int(256 * fraction)
    assert energy > 0


def test_plate_to_ground_adds_its_own_charge():
    # 0.9 vdd gives 1110_0110, so b8 rises once, from vin, and stays
    vin = 0.9 * VDD
    extra = 50e-15
    array = ideal_array()
    base = search_energy(array, VDD, vin)
    array[("b8", "vss")] = extra
    loaded = search_energy(array, VDD, vin)
    assert loaded[0] == base[0] == 230
    assert loaded[1] - base[1] == pytest.approx(extra * VDD * (VDD - vin), rel=1e-9)


def test_mim_sizes_and_wire_capacitors_are_read():
    text = "\n".join([
        ".subckt cdac top b8 vss",
        "x1 top b8 cap_cmim w=2u l=2u",
        "cw1 b8 vss 1e-15",
        "cw2 vss vss 1e-15",
        ".ends",
    ])
    capacitors = read_capacitors(text)
    assert capacitors[("b8", "top")] == pytest.approx(1.5e-15 * 4 + 40e-18 * 8)
    assert capacitors[("b8", "vss")] == pytest.approx(1e-15)
    assert len(capacitors) == 2


def test_missing_subcircuit_is_an_error():
    with pytest.raises(MeasureError):
        read_capacitors(".subckt other a b\n.ends\n")
