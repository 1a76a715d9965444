"""SNDR of a coherently sampled sine record."""

import math

import numpy

from .measure import MeasureError

SHORTEST = 64


def one_sided_power(values):
    """Power in each bin from dc to nyquist, with the mean removed."""
    values = numpy.asarray(values, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    # every bin but dc and nyquist stands for its mirror too
    power[1:(len(values) + 1) // 2] *= 2
    return power


def sndr_db(record, cycles):
    """Signal to noise and distortion of a record that holds exactly cycles periods.

    The sine falls in one bin, so no window is applied. Every other bin but
    DC is noise or distortion.
    """
    values = numpy.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) < SHORTEST:
        raise MeasureError(f"a record of at least {SHORTEST} samples is needed, got {values.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError("the record holds a value that is not a number")
    if cycles != int(cycles) or not 0 < cycles < len(values) / 2:
        raise MeasureError(f"{cycles} cycles in {len(values)} samples is not a coherent record")
    cycles = int(cycles)
    if math.gcd(cycles, len(values)) != 1:
        raise MeasureError(f"{cycles} cycles in {len(values)} samples repeat the same phases")

    power = one_sided_power(values)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or signal < power[1:].max():
        raise MeasureError(f"bin {cycles} is not the largest; the record holds no such sine")
    if rest <= 0:
        raise MeasureError("the record holds no noise at all")
    return 10 * math.log10(signal / rest)


def coherent_cycles(frequency, rate, samples):
    """Whole number of input periods nearest to frequency in a record, sharing no factor with its length."""
    if not (frequency > 0 and rate > 0 and samples >= SHORTEST):
        raise MeasureError(f"no coherent record for {frequency} Hz at {rate} S/s over {samples} samples")
    target = frequency * samples / rate
    candidates = sorted(range(1, (samples + 1) // 2), key=lambda cycles: abs(cycles - target))
    for cycles in candidates:
        if math.gcd(cycles, samples) == 1:
            return cycles
    raise MeasureError(f"no coherent record for {frequency} Hz over {samples} samples")
