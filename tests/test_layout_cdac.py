import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "ip"))

from layout import __main__ as drawing, cdac, kit  # noqa: E402
from layout_checks import draw  # noqa: E402
from gen_cdac import COLUMNS, DUMMIES, HALF_GROUP, ROWS, SEARCH_GROUPS, TRIM_GROUPS  # noqa: E402


@pytest.fixture(scope="module")
def cdac_gds(tmp_path_factory):
    return draw("cdac", tmp_path_factory.mktemp("layout"))


def test_unit_counts_follow_the_generator():
    counts = Counter(cdac.placement().values())
    assert counts == Counter(dict(SEARCH_GROUPS + TRIM_GROUPS, **{HALF_GROUP: 1}))


def test_search_groups_share_the_centre():
    cells = cdac.placement()
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    for name, units in SEARCH_GROUPS:
        places = [place for place, group in cells.items() if group == name]
        row = sum(place[0] for place in places) / units - centre[0]
        column = sum(place[1] for place in places) / units - centre[1]
        # the two single units flank the centre, half a pitch off it
        assert abs(row) <= 0.5 and abs(column) <= 0.5, name
        if units > 1:
            assert (row, column) == (0, 0), name


def test_one_mim_per_unit_and_dummy(cdac_gds):
    top = cdac_gds.top_cell()
    mims = db.Region(top.begin_shapes_rec(cdac_gds.layer(kit.MIM, 0)))
    assert mims.count() == ROWS * COLUMNS + DUMMIES


def test_every_port_is_labelled(cdac_gds):
    header = re.search(r"^\.subckt cdac (.*)$", (ROOT / "ip" / "cdac.spice").read_text(), re.M)
    top = cdac_gds.top_cell()
    labels = {text.string for index in cdac_gds.layer_indexes()
              if cdac_gds.get_info(index).datatype == kit.LABEL
              for text in db.Texts(top.shapes(index)).each()}
    assert labels == set(header.group(1).split())


def test_missing_output_folder_is_created(tmp_path):
    folder = tmp_path / "new" / "layout"
    drawing.main(["--output", str(folder)])
    assert (folder / "cdac.gds").stat().st_size > 0


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        drawing.main(["nocell", "--output", str(tmp_path)])
    assert stop.value.code != 0
    assert not list(tmp_path.iterdir())
