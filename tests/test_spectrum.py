import math

import numpy
import pytest

from leaps.measure import MeasureError
from leaps.spectrum import coherent_cycles, sndr_db

SAMPLES = 10_000
CYCLES = 167


def tone(amplitude, cycles, phase=0.0):
    k = numpy.arange(SAMPLES)
    return amplitude * numpy.sin(2 * math.pi * cycles * k / SAMPLES + phase)


def test_two_tones_give_their_power_ratio():
    record = 100 + tone(100, CYCLES) + tone(1, 1000, 0.3)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_half_amplitude_loses_six_db():
    spur = tone(1, 1000, 0.3)
    full = sndr_db(tone(100, CYCLES) + spur, CYCLES)
    half = sndr_db(tone(50, CYCLES) + spur, CYCLES)
    assert full - half == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_ideal_eight_bit_quantiser():
    # an 8-bit sine at -0.5 dBFS: 6.02 * 8 + 1.76 - 0.5 dB
    amplitude = 128 * 10 ** (-0.5 / 20)
    codes = numpy.clip(numpy.floor(128 + tone(amplitude, CYCLES, 0.1)), 0, 255)
    assert sndr_db(codes, CYCLES) == pytest.approx(49.42, abs=0.5)


def test_wrong_bin_fails():
    with pytest.raises(MeasureError, match="largest"):
        sndr_db(tone(100, CYCLES), 211)


def test_missing_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        sndr_db([], CYCLES)
    with pytest.raises(MeasureError):
        sndr_db(tone(100, CYCLES)[:10], CYCLES)
    garbled = tone(100, CYCLES)
    garbled[17] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        sndr_db(garbled, CYCLES)
    with pytest.raises(MeasureError, match="coherent"):
        sndr_db(tone(100, CYCLES), 167.5)
    with pytest.raises(MeasureError, match="repeat"):
        sndr_db(tone(100, 200), 200)


def test_coherent_cycles():
    assert coherent_cycles(1670, 100e3, SAMPLES) == CYCLES
    # 1094 periods share the factor 2 with 65536 samples
    assert coherent_cycles(1670, 100e3, 65536) == 1095
    with pytest.raises(MeasureError):
        coherent_cycles(1670, 100e3, 10)
