"""Group capacitances of the array, from the cdac bench deck."""

from .spice import ROOT, run_deck

# units of each group; b0 is the terminating unit
GROUP_UNITS = {"b8": 128, "b7": 64, "b6": 32, "b5": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "b0": 1,
               "t4": 8, "t3": 4, "t2": 2, "t1": 1, "t0": 0.5}
SEARCH_GROUPS = [name for name in GROUP_UNITS if name.startswith("b")]
TRIM_GROUPS = [name for name in GROUP_UNITS if name.startswith("t")]
DECK = ROOT / "benches" / "cdac.sp"


def group_capacitances(corner, folder, options=None):
    """Each group's capacitance and top's parasitic to vss, in farads, at a corner and sample.

    The deck is the cdac bench's own. signoff supplies models and cells to a
    deck bench, so they are included here after its title. options, an
    .option line, follows them and so overrides the header's.
    """
    title, _, body = DECK.read_text().partition("\n")
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if options:
        lines.append(options)
    text = "\n".join(lines + [body])
    groups = SEARCH_GROUPS + TRIM_GROUPS
    names = [f"c_{name}_ff" for name in groups] + ["c_top_parasitic_ff"]
    values = run_deck(folder, "cdac", text, names)
    capacitance = {name: values[f"c_{name}_ff"] * 1e-15 for name in groups}
    return capacitance, values["c_top_parasitic_ff"] * 1e-15
