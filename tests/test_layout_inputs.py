"""Each block's script reads its schematic: a missing one, or an ideal element
left in it, stops the drawing before a GDS is written."""

import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import __main__ as drawing  # noqa: E402

# a wire load of the kind the schematics carried before they were drawn
IDEAL = {
    "refsw": "xcwwell well vss cparasitic c=45f",
    "pwrsw": "xcwvddl vddl vss cparasitic c=200f",
    "comparator": "xcwlat_p lat_p vss cparasitic c=3f",
    "bpswitch": "xcwvin vin vss cparasitic c=20f",
}


@pytest.mark.parametrize("name", sorted(IDEAL))
def test_missing_schematic_fails(name, tmp_path, monkeypatch):
    block = importlib.import_module(f"layout.{name}")
    monkeypatch.setattr(block, "SCHEMATIC", tmp_path / "none.spice")
    with pytest.raises(FileNotFoundError):
        drawing.main([name, "--output", str(tmp_path)])
    assert not (tmp_path / f"{name}.gds").exists()


@pytest.mark.parametrize("name", sorted(IDEAL))
def test_ideal_element_fails(name, tmp_path, monkeypatch):
    block = importlib.import_module(f"layout.{name}")
    changed = tmp_path / f"{name}.spice"
    text = block.SCHEMATIC.read_text()
    changed.write_text(text.replace(f".ends {name}", f"{IDEAL[name]}\n.ends {name}"))
    monkeypatch.setattr(block, "SCHEMATIC", changed)
    with pytest.raises(ValueError, match="cparasitic"):
        drawing.main([name, "--output", str(tmp_path)])
    assert not (tmp_path / f"{name}.gds").exists()
