import pytest

from leaps import search
from leaps.measure import MeasureError

LSB = 1.2 / 256
TOLERANCE = 0.1 * LSB


def comparator(flip, slope=-2.3e-9 / LSB, latch=0.0, calls=None):
    """A decision at flip and a figure that crosses zero latch volts away."""

    def probe(level):
        if calls is not None:
            calls.append(level)
        return int(level > flip), slope * (level - flip - latch)

    return probe


@pytest.mark.parametrize("flip", [0.6 + 3.2 * LSB, 0.6 - 7.9 * LSB, 0.6 + 0.01 * LSB])
@pytest.mark.parametrize("latch", [0.0, 0.7 * LSB, -1.3 * LSB])
def test_flip_found_within_tolerance(flip, latch):
    calls = []
    result = search.flip_level(comparator(flip, latch=latch, calls=calls), 0.6, LSB, TOLERANCE)
    assert abs(result.level - flip) <= TOLERANCE / 2
    assert result.width <= TOLERANCE
    assert result.probes == len(calls) <= 12


def test_known_figure_at_flip_saves_probes():
    probe = comparator(0.6 + 2 * LSB, latch=0.5 * LSB)
    first = search.flip_level(probe, 0.6, LSB, TOLERANCE)
    second = search.flip_level(comparator(0.6 + 6 * LSB, latch=0.5 * LSB), 0.6 + 5.5 * LSB, LSB,
                               TOLERANCE, figure_at_flip=first.figure, slope=first.slope)
    assert abs(second.level - (0.6 + 6 * LSB)) <= TOLERANCE / 2
    assert second.probes <= 4


def test_useless_figure_falls_back_to_bisection():
    flip = 0.6 - 4.4 * LSB

    def probe(level):
        return int(level > flip), 1.0

    result = search.flip_level(probe, 0.6, LSB, TOLERANCE)
    assert abs(result.level - flip) <= TOLERANCE / 2


def test_figure_of_either_sign():
    flip = 0.6 + 1.7 * LSB
    result = search.flip_level(comparator(flip, slope=+4e-9 / LSB), 0.6, LSB, TOLERANCE)
    assert abs(result.level - flip) <= TOLERANCE / 2


def test_flip_search_stops_by_count():
    with pytest.raises(MeasureError, match="no flip"):
        search.flip_level(lambda level: (0, 0.0), 0.6, LSB, TOLERANCE, limit=6)


def test_flip_rejects_a_garbled_decision():
    with pytest.raises(MeasureError, match="not 0 or 1"):
        search.flip_level(lambda level: (0.5, 0.0), 0.6, LSB, TOLERANCE)


def trimmed_front_end(offset_at_middle, step=0.5 * LSB, middle=0.6):
    """flip_at for a front end whose offset moves by step a trim code."""

    def flip_at(code, guess, last):
        flip = middle + offset_at_middle + (code - 16) * step
        return search.flip_level(comparator(flip), guess, LSB, TOLERANCE,
                                 figure_at_flip=last.figure if last else 0.0,
                                 slope=last.slope if last else None)

    return flip_at


@pytest.mark.parametrize("offset_lsb", [2.9, -3.6, 0.1, -0.24, 7.2])
def test_trim_search_brackets_zero(offset_lsb):
    result = search.trim_search(trimmed_front_end(offset_lsb * LSB), 0.6, 32, 0.5 * LSB, 16)
    assert abs(result.residual) <= 0.25 * LSB + TOLERANCE
    expected = 16 - offset_lsb / 0.5
    assert abs(result.code - expected) <= 0.5 + 0.2
    # the codes either side of zero were measured, unless one lies within
    # a quarter step less the tolerance, which no neighbour can beat
    signs = {offset > 0 for offset in result.offsets.values()}
    assert signs == {True, False} or abs(result.residual) <= 0.25 * LSB


def test_trim_search_skips_the_neighbour_of_a_near_zero_code():
    result = search.trim_search(trimmed_front_end(3.02 * LSB), 0.6, 32, 0.5 * LSB, 16)
    assert result.code == 10
    assert sorted(result.offsets) == [10, 16]


def test_trim_search_with_a_larger_step_than_guessed():
    result = search.trim_search(trimmed_front_end(4.1 * LSB, step=0.8 * LSB), 0.6, 32, 0.5 * LSB, 16)
    assert abs(result.residual) <= 0.4 * LSB + TOLERANCE
    assert result.code in (11, 10)


def test_trim_search_at_the_end_of_the_range():
    result = search.trim_search(trimmed_front_end(11.0 * LSB), 0.6, 32, 0.5 * LSB, 16)
    assert result.code == 0
    assert result.residual == pytest.approx(3.0 * LSB, abs=TOLERANCE)


def test_trim_search_rejects_a_reversed_trim():
    with pytest.raises(MeasureError, match="wrong way"):
        search.trim_search(trimmed_front_end(3.0 * LSB, step=-0.5 * LSB), 0.6, 32, 0.5 * LSB, 16)
