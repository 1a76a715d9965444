import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import comparator as block, kit  # noqa: E402
from layout_checks import draw, region  # noqa: E402

SWAP = {"inp": "inn", "int_p": "int_n", "lat_p": "lat_n", "dec": "decb", "na_mid": "nb_mid"}
SWAP.update({value: key for key, value in SWAP.items()})


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    return draw("comparator", tmp_path_factory.mktemp("comparator"))


@pytest.fixture(scope="module")
def devices():
    return kit.read_devices(block.SCHEMATIC, "comparator")[1]


def channels(layout):
    """Gate width in um for each (model, length), from the drawn poly over active."""
    wells, thick = region(layout, kit.NWELL), region(layout, kit.THICK_OXIDE)
    widths = defaultdict(float)
    for channel in (region(layout, kit.GATPOLY) & region(layout, kit.ACTIV)).each():
        box = channel.bbox()
        kind = "pmos" if wells.interacting(db.Region(box)).count() else "nmos"
        voltage = "hv" if thick.interacting(db.Region(box)).count() else "lv"
        length, width = box.width() * layout.dbu, box.height() * layout.dbu
        # the tail alone is drawn turned, its gate across the axis
        if box.center().x == 0:
            length, width = width, length
        widths[f"sg13_{voltage}_{kind}", round(length, 3)] += width
    return widths


def test_every_transistor_is_drawn_at_its_size(comparator, devices):
    drawn = channels(comparator)
    expected = defaultdict(float)
    for _, _, model, sizes in devices:
        expected[model, round(sizes["l"], 3)] += sizes["w"]
    # the pair's four dummy fingers, 4 um each at 1 um, are shorted and not in the schematic
    expected["sg13_hv_nmos", 1.0] += 16.0
    assert drawn.keys() == expected.keys()
    for key, width in expected.items():
        assert drawn[key] == pytest.approx(width, abs=0.01), key


def test_ports_are_labelled_on_metal(comparator):
    labels = {}
    for index in comparator.layer_indexes():
        info = comparator.get_info(index)
        if info.datatype == kit.LABEL:
            for text in db.Texts(comparator.top_cell().shapes(index)).each():
                labels[text.string] = info.layer
    assert labels.keys() == {"inp", "inn", "ckc", "dec", "vdd", "vss"}
    assert all(layer in kit.METALS for layer in labels.values())


def test_drawing_is_mirrored_but_for_the_crossings(comparator):
    """Every layer is its own mirror about x = 0, except the three track swaps and
    the gate crossing of the pair, which stay within 0.85 um of the axis."""
    for index in comparator.layer_indexes():
        if comparator.get_info(index).datatype != 0:
            continue
        shapes = region(comparator, comparator.get_info(index).layer)
        difference = shapes ^ shapes.transformed(db.Trans(db.Trans.M90))
        for polygon in difference.each():
            box = polygon.bbox().to_dtype(comparator.dbu)
            assert max(abs(box.left), abs(box.right)) <= 0.85, (comparator.get_info(index), box)


def test_pair_is_a_cross_quad(comparator):
    """Each input gate has one finger in each row, on opposite sides of the axis."""
    poly = region(comparator, kit.GATPOLY) & region(comparator, kit.ACTIV)
    rows = defaultdict(list)
    for channel in poly.each():
        box = channel.bbox().to_dtype(comparator.dbu)
        if round(box.height(), 2) == 4.0 and round(box.width(), 2) == 1.0:
            rows[round(box.bottom, 2)].append(round(box.center().x, 2))
    assert len(rows) == 2
    for places in rows.values():
        assert sorted(places) == pytest.approx([-2.07, -0.69, 0.69, 2.07])
