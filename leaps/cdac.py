"""Group capacitances of the array, from the cdac bench deck."""

from .spice import ROOT, run_deck

SEARCH_GROUPS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
TRIM_GROUPS = ["t4", "t3", "t2", "t1", "t0"]
DECK = ROOT / "benches" / "cdac.sp"


def group_capacitances(corner, folder):
    """Each group's capacitance and top's parasitic to vss, in farads, at a corner and sample.

    The deck is the cdac bench's own. signoff supplies models and cells to a
    deck bench, so they are included here after its title.
    """
    title, _, body = DECK.read_text().partition("\n")
    text = "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", body])
    groups = SEARCH_GROUPS + TRIM_GROUPS
    names = [f"c_{name}_ff" for name in groups] + ["c_top_parasitic_ff"]
    values = run_deck(folder, "cdac", text, names)
    capacitance = {name: values[f"c_{name}_ff"] * 1e-15 for name in groups}
    return capacitance, values["c_top_parasitic_ff"] * 1e-15
