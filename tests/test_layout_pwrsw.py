import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import kit, pwrsw as block  # noqa: E402
from layout_checks import draw, region, schematic_widths  # noqa: E402

POLY_RESISTOR = 128


def gates(layout):
    """Gate width in um for each (model, length), gate area for each model, and
    the pMOS width in each n-well."""
    wells = list(region(layout, kit.NWELL).each())
    thick = region(layout, kit.THICK_OXIDE)
    widths, areas, in_well = defaultdict(float), defaultdict(float), defaultdict(float)
    for channel in (region(layout, kit.GATPOLY) & region(layout, kit.ACTIV)).each():
        box = channel.bbox()
        inside = [index for index, well in enumerate(wells) if well.inside(box.center())]
        kind = "pmos" if inside else "nmos"
        voltage = "hv" if thick.interacting(db.Region(box)).count() else "lv"
        length, width = box.width() * layout.dbu, box.height() * layout.dbu
        model = f"sg13_{voltage}_{kind}"
        widths[model, round(length, 3)] += width
        areas[model] += width * length
        for index in inside:
            in_well[index] += width
    return widths, areas, sorted(round(width, 3) for width in in_well.values())


@pytest.fixture(scope="module")
def pwrsw(tmp_path_factory):
    return draw("pwrsw", tmp_path_factory.mktemp("pwrsw"))


@pytest.fixture(scope="module")
def devices():
    return kit.read_devices(block.SCHEMATIC, "pwrsw")[1]


def test_every_transistor_is_drawn_at_its_size(pwrsw, devices):
    drawn, _, _ = gates(pwrsw)
    expected = schematic_widths(devices)
    assert drawn.keys() == expected.keys()
    for key, width in expected.items():
        assert drawn[key] == pytest.approx(width, abs=0.01), key


def test_decoupling_is_all_thin_oxide_gate(pwrsw, devices):
    _, areas, _ = gates(pwrsw)
    decoupling = [sizes for _, nodes, model, sizes in devices if nodes[1] == "vddl" and model == "sg13_lv_nmos"]
    assert len(decoupling) == 1
    others = sum(sizes["w"] * sizes["l"] for _, nodes, model, sizes in devices if model == "sg13_lv_nmos" and nodes[1] != "vddl")
    assert areas["sg13_lv_nmos"] - others == pytest.approx(decoupling[0]["w"] * decoupling[0]["l"], rel=1e-3)


def test_hold_resistor_is_drawn_at_its_size(pwrsw, devices):
    (sizes,) = [sizes for _, _, model, sizes in devices if model == "rhigh"]
    bodies = list(region(pwrsw, POLY_RESISTOR).each())
    assert len(bodies) == 1
    box = bodies[0].bbox()
    drawn = sorted((box.width() * pwrsw.dbu, box.height() * pwrsw.dbu))
    assert drawn == pytest.approx(sorted((sizes["w"], sizes["l"])), abs=0.001)


def test_each_n_well_holds_the_pmos_of_one_bulk(pwrsw, devices):
    _, _, in_well = gates(pwrsw)
    expected = sorted(round(sum(schematic_widths(devices, lambda nodes: nodes[3] == bulk).values()), 3) for bulk in ("vdd", "vddl"))
    assert in_well == pytest.approx(expected, abs=0.01)


def test_ports_are_labelled_on_metal(pwrsw):
    ports = kit.read_devices(block.SCHEMATIC, "pwrsw")[0]
    labels = {}
    for index in pwrsw.layer_indexes():
        info = pwrsw.get_info(index)
        if info.datatype == kit.LABEL:
            for text in db.Texts(pwrsw.top_cell().shapes(index)).each():
                labels[text.string] = info.layer
    assert labels.keys() == set(ports)
    assert set(labels.values()) <= set(kit.METALS)


def test_size_change_redraws(tmp_path, monkeypatch, devices):
    changed = tmp_path / "pwrsw.spice"
    text = block.SCHEMATIC.read_text()
    changed.write_text(re.sub(r"(xhead .* w=)60u", r"\g<1>72u", text))
    monkeypatch.setattr(block, "SCHEMATIC", changed)
    drawn, _, _ = gates(draw("pwrsw", tmp_path))
    expected = schematic_widths(kit.read_devices(changed, "pwrsw")[1])
    assert expected != schematic_widths(devices)
    assert drawn[("sg13_hv_pmos", 0.5)] == pytest.approx(expected["sg13_hv_pmos", 0.5], abs=0.01)
