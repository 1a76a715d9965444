import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import bpswitch as block, kit  # noqa: E402
from layout_checks import draw, region  # noqa: E402

DRIVEN = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1"]


def gates(layout):
    """Counter of (model, w, l) in um over every drawn channel."""
    wells = region(layout, kit.NWELL)
    drawn = Counter()
    for channel in (region(layout, kit.GATPOLY) & region(layout, kit.ACTIV)).each():
        box = channel.bbox()
        kind = "pmos" if wells.interacting(db.Region(box)).count() else "nmos"
        drawn[f"sg13_lv_{kind}", round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)] += 1
    return drawn


def schematic(devices):
    return Counter((model, round(sizes["w"], 3), round(sizes["l"], 3)) for _, _, model, sizes in devices)


def labels(layout):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == kit.LABEL:
            for text in db.Texts(layout.top_cell().shapes(index)).each():
                found.setdefault(text.string, []).append((info.layer, text.x * layout.dbu, text.y * layout.dbu))
    return found


@pytest.fixture(scope="module")
def bpswitch(tmp_path_factory):
    return draw("bpswitch", tmp_path_factory.mktemp("bpswitch"))


@pytest.fixture(scope="module")
def devices():
    return block.flatten(block.SCHEMATIC, "bpswitch")[1]


def test_every_transistor_is_drawn_at_its_size(bpswitch, devices):
    assert gates(bpswitch) == schematic(devices)


def test_ports_are_labelled_on_metal(bpswitch):
    ports = block.flatten(block.SCHEMATIC, "bpswitch")[0]
    found = labels(bpswitch)
    assert found.keys() == set(ports)
    assert all(len(places) == 1 for places in found.values())


def test_outputs_meet_the_array_pins(bpswitch):
    pins = block.pins_of_array()
    found = labels(bpswitch)
    top = bpswitch.top_cell().dbbox().top
    for group in block.GROUPS:
        (layer, x, y), = found[group]
        assert layer == kit.METAL3
        assert x == pytest.approx(pins[group], abs=0.001), group
        assert y == pytest.approx(top - 0.5, abs=0.01), group


def test_groups_in_order_and_shared_gates_at_the_left(devices):
    plan = block.columns(devices)
    groups = [group for group, *_ in plan if group]
    assert groups == block.GROUPS
    shared = [index for index, (group, *_) in enumerate(plan) if group is None]
    assert shared == list(range(len(shared)))
    for group, lower, upper in plan:
        if group in DRIVEN:
            index = group[1]
            names = {name for name, *_ in lower + upper}
            assert {f"xtn{index}", f"xtp{index}", f"xdr{index}.xoutn", f"xdr{index}.xoutp"} <= names


def test_groups_have_equal_wires_to_the_array(bpswitch):
    found = labels(bpswitch)
    wires = region(bpswitch, kit.METAL3)
    lengths = []
    for group in block.GROUPS:
        (_, x, y), = found[group]
        point = db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(bpswitch.dbu))
        wire, = wires.interacting(point).each()
        lengths.append(round(wire.bbox().height() * bpswitch.dbu, 3))
    assert len(set(lengths)) == 1


def test_size_change_redraws(tmp_path, monkeypatch, devices):
    changed = tmp_path / "bpswitch.spice"
    text = block.SCHEMATIC.read_text()
    changed.write_text(re.sub(r"(xtn8 .* w=)1u", r"\g<1>1.2u", text))
    monkeypatch.setattr(block, "SCHEMATIC", changed)
    expected = schematic(block.flatten(changed, "bpswitch")[1])
    assert expected != schematic(devices)
    assert gates(draw("bpswitch", tmp_path)) == expected
