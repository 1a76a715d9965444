"""A drawn block read back for the layout tests."""

from collections import defaultdict

import klayout.db as db

from layout import __main__ as drawing

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")


def draw(name, folder):
    drawing.main([name, "--output", str(folder)])
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout


def region(layout, layer, purpose=0):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, purpose))).merged()


def schematic_widths(devices, keep=lambda nodes: True):
    """Total gate width for each (model, length) of the schematic's MOS devices."""
    widths = defaultdict(float)
    for _, nodes, model, sizes in devices:
        if model in MOS and keep(nodes):
            widths[model, round(sizes["l"], 3)] += sizes["w"]
    return widths
