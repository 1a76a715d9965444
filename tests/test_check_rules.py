import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import check_rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)


def draw(path, boxes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = check_rules.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    values = {}
    for line in out.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key.split()[-1]] = value
    return values


# substrate tie of 1 um by 1 um at the origin
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def nplus_at(gap):
    return [(ACTIV, (1 + gap, 0, 2 + gap, 1))]


# latch-up
def test_lu_b_nplus_15um_from_tie_passes(tmp_path, capsys):
    status, out, _ = run(capsys, draw(tmp_path / "near.gds", TIE + nplus_at(15)))
    assert status == 0
    assert "near lu_b_violations = 0" in out
    assert float(figures(out)["lu_b_worst_distance_um"]) == pytest.approx(16.0, abs=0.02)


def test_lu_b_nplus_25um_from_tie_fails(tmp_path, capsys):
    status, out, err = run(capsys, draw(tmp_path / "far.gds", TIE + nplus_at(25)))
    assert status == 1
    assert "far lu_b_violations = 1" in out
    assert float(figures(out)["lu_b_worst_distance_um"]) == pytest.approx(26.0, abs=0.02)
    assert "LU.b" in err and "(26.500, 0.500)" in err


def test_lu_b_counts_every_part_of_a_long_nplus(tmp_path, capsys):
    long_nplus = [(ACTIV, (11, 0, 31, 1))]
    status, out, err = run(capsys, draw(tmp_path / "long.gds", TIE + long_nplus))
    assert status == 1
    assert "long lu_b_violations = 1" in out
    assert "(26.000, 0.500)" in err


def test_lu_b_nplus_in_nwell_far_from_tie_passes(tmp_path, capsys):
    well = [(ACTIV, (60, 0, 62, 1)), (NWELL, (58, -3, 65, 4))]
    status, out, _ = run(capsys, draw(tmp_path / "well.gds", TIE + well))
    assert status == 0
    assert "well lu_b_violations = 0" in out
    assert "well note: no N+ outside a well" in out


def test_lu_b_nplus_without_any_tie_fails(tmp_path, capsys):
    status, out, _ = run(capsys, draw(tmp_path / "untied.gds", nplus_at(5)))
    assert status == 1
    assert "untied lu_b_violations = 1" in out
    assert "untied note: no substrate tie" in out


# wide-metal spacing
WIDE_CASES = [
    # rule, layer, wide line width, length, space, neighbour width
    ("M1.e", METAL1, 1.0, 20.0, 0.22, 0.2),
    ("M4.e", METAL4, 1.0, 20.0, 0.24, 0.2),
    ("M2.f", METAL2, 10.5, 20.0, 0.6, 0.2),
    ("TM2.bR", TOPMETAL2, 6.0, 60.0, 5.0, 2.0),
]


def beside(layer, width, length, space, neighbour):
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + space, 0, width + space + neighbour, length)),
    ]


@pytest.mark.parametrize("rule, layer, width, length, space, neighbour", WIDE_CASES)
def test_wide_space_just_over_passes(tmp_path, capsys, rule, layer, width, length, space, neighbour):
    boxes = beside(layer, width, length, space + 0.01, neighbour)
    status, out, err = run(capsys, draw(tmp_path / "over.gds", boxes))
    assert status == 0, err
    assert "over wide_space_violations = 0" in out


@pytest.mark.parametrize("rule, layer, width, length, space, neighbour", WIDE_CASES)
def test_wide_space_just_under_fails(tmp_path, capsys, rule, layer, width, length, space, neighbour):
    boxes = beside(layer, width, length, space - 0.01, neighbour)
    status, out, err = run(capsys, draw(tmp_path / "under.gds", boxes))
    assert status == 1
    assert "under wide_space_violations = 1" in out
    assert f"{rule} space {space - 0.01:.3f} um" in err


def test_top_metal2_inside_inductor_passes(tmp_path, capsys):
    boxes = beside(TOPMETAL2, 6.0, 60.0, 4.99, 2.0) + [(IND, (-1, -1, 14, 61))]
    status, out, _ = run(capsys, draw(tmp_path / "coil.gds", boxes))
    assert status == 0
    assert "coil wide_space_violations = 0" in out


def test_wide_space_short_run_passes(tmp_path, capsys):
    boxes = [(METAL1, (0, 0, 1, 20)), (METAL1, (1.21, 0, 1.41, 0.9))]
    status, out, _ = run(capsys, draw(tmp_path / "short.gds", boxes))
    assert status == 0
    assert "short wide_space_violations = 0" in out


def test_wide_space_beside_narrow_line_passes(tmp_path, capsys):
    boxes = beside(METAL1, 0.3, 20.0, 0.21, 0.3)
    status, out, _ = run(capsys, draw(tmp_path / "narrow.gds", boxes))
    assert status == 0
    assert "narrow wide_space_violations = 0" in out


# inputs
def test_missing_file_fails(tmp_path, capsys):
    status, _, err = run(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in err


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    status, _, err = run(capsys, garbled)
    assert status == 2
    assert "unreadable" in err


def test_truncated_file_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", TIE + nplus_at(15)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    status, _, err = run(capsys, cut)
    assert status == 2
    assert "unreadable" in err


def test_empty_file_fails(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.touch()
    status, _, err = run(capsys, empty)
    assert status == 2
    assert "empty file" in err


def test_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "bare.gds"
    db.Layout().write(str(path))
    status, _, err = run(capsys, path)
    assert status == 2
    assert "no top cell" in err


def test_several_top_cells_need_a_name(tmp_path, capsys):
    path = tmp_path / "pair.gds"
    layout = db.Layout()
    layout.create_cell("cdac")
    layout.create_cell("refsw")
    layout.write(str(path))
    status, _, err = run(capsys, path)
    assert status == 2
    assert "several top cells" in err


def test_named_cell_is_checked(tmp_path, capsys):
    path = draw(tmp_path / "named.gds", TIE + nplus_at(25), name="refsw")
    assert run(capsys, path, "--cell", "refsw")[0] == 1
    status, _, err = run(capsys, path, "--cell", "cdac")
    assert status == 2
    assert "no cell cdac" in err


def test_command_line_exit_status(tmp_path):
    good = draw(tmp_path / "good.gds", TIE + nplus_at(15))
    bad = draw(tmp_path / "bad.gds", TIE + nplus_at(25))
    result = subprocess.run([sys.executable, str(SCRIPT), str(good), str(bad)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "good lu_b_violations = 0" in result.stdout
    assert "bad lu_b_violations = 1" in result.stdout
