"""Group capacitances of the array and their weight errors."""

from .measure import CODES, MeasureError

SEARCH_WEIGHTS = {"b8": 128, "b7": 64, "b6": 32, "b5": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "b0": 1}
TRIM_WEIGHTS = {"t4": 8, "t3": 4, "t2": 2, "t1": 1, "t0": 0.5}


def weight_errors_lsb(capacitance):
    """Each search group's error in LSB against its share of the search array.

    The search array (b8 to b0) spans 256 LSB, so group k ideally holds
    weight / 256 of it.
    """
    missing = [name for name in SEARCH_WEIGHTS if name not in capacitance]
    if missing:
        raise MeasureError(f"no capacitance for {', '.join(missing)}")
    total = sum(capacitance[name] for name in SEARCH_WEIGHTS)
    if total <= 0:
        raise MeasureError(f"search array totals {total} F")
    return {name: capacitance[name] / total * CODES - weight
            for name, weight in SEARCH_WEIGHTS.items()}


def worst_weight_error_lsb(capacitance):
    errors = weight_errors_lsb(capacitance)
    return max(abs(value) for value in errors.values())
