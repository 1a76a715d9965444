import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import kit, refsw as block  # noqa: E402
from layout_checks import draw, region, schematic_widths  # noqa: E402


def gates(layout):
    """Gate width in um for each (model, length), and for each n-well the gates
    inside it, the n-well of the widest finger (M1) first."""
    wells = list(region(layout, kit.NWELL).each())
    thick = region(layout, kit.THICK_OXIDE)
    widths, in_well, widest = defaultdict(float), defaultdict(float), (0, None)
    channels = region(layout, kit.GATPOLY) & region(layout, kit.ACTIV)
    for channel in channels.each():
        box = channel.bbox()
        kind = "pmos" if any(well.inside(box.center()) for well in wells) else "nmos"
        voltage = "hv" if thick.interacting(db.Region(box)).count() else "lv"
        length, width = box.width() * layout.dbu, box.height() * layout.dbu
        widths[f"sg13_{voltage}_{kind}", round(length, 3)] += width
        for index, well in enumerate(wells):
            if well.inside(box.center()):
                in_well[index] += width
                widest = max(widest, (width, index), key=lambda pair: pair[0])
    first = widest[1]
    return widths, [in_well[first]] + [width for index, width in in_well.items() if index != first]


@pytest.fixture(scope="module")
def refsw(tmp_path_factory):
    return draw("refsw", tmp_path_factory.mktemp("refsw"))


@pytest.fixture(scope="module")
def devices():
    return kit.read_devices(block.SCHEMATIC, "refsw")[1]


def test_every_transistor_is_drawn_at_its_size(refsw, devices):
    drawn, _ = gates(refsw)
    expected = schematic_widths(devices)
    assert drawn.keys() == expected.keys()
    for key, width in expected.items():
        assert drawn[key] == pytest.approx(width, abs=0.01), key


def test_every_mim_is_drawn_at_its_size(refsw, devices):
    drawn = Counter()
    for mim in region(refsw, kit.MIM).each():
        box = mim.bbox()
        drawn[round(box.width() * refsw.dbu, 3), round(box.height() * refsw.dbu, 3)] += 1
    expected = Counter((sizes["w"], sizes["l"]) for _, _, model, sizes in devices if model == "cap_cmim")
    assert drawn == expected


def test_boosted_well_holds_only_pmos_on_the_well(refsw, devices):
    _, in_well = gates(refsw)
    well = [nodes[3] for _, nodes, model, _ in devices if nodes[0] == "top"][0]
    on_well = sum(schematic_widths(devices, lambda nodes: nodes[3] == well).values())
    on_vdd = sum(schematic_widths(devices, lambda nodes: nodes[3] == "vdd").values())
    assert in_well == pytest.approx([on_well, on_vdd], abs=0.01)


def test_ports_are_labelled_on_metal(refsw):
    labels = {}
    for index in refsw.layer_indexes():
        info = refsw.get_info(index)
        if info.datatype == kit.LABEL:
            for text in db.Texts(refsw.top_cell().shapes(index)).each():
                labels[text.string] = info.layer
    assert labels.keys() == {"top", "sample", "released", "boosted", "vdd", "vss"}
    assert labels["top"] == kit.TOPMETAL2


def test_size_change_redraws(tmp_path, monkeypatch, devices):
    changed = tmp_path / "refsw.spice"
    text = block.SCHEMATIC.read_text()
    changed.write_text(re.sub(r"(xm1 .* w=)44u", r"\g<1>48u", text))
    monkeypatch.setattr(block, "SCHEMATIC", changed)
    drawn, _ = gates(draw("refsw", tmp_path))
    expected = schematic_widths(kit.read_devices(changed, "refsw")[1])
    assert expected != schematic_widths(devices)
    assert drawn[("sg13_hv_pmos", 0.5)] == pytest.approx(expected["sg13_hv_pmos", 0.5], abs=0.01)
