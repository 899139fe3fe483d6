"""SNDR of a coherently sampled sine record."""

import math

import numpy as np

from . import MeasurementError


def sndr_db(codes, cycles):
    """SNDR of a record of codes holding exactly `cycles` periods of a sine.

    Coherent sampling with cycles and the record length coprime, so that the
    sine falls in one bin and no window is needed. Every bin but DC and the
    signal counts as noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise MeasurementError(f"a sine record needs at least 8 codes, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the sine record holds a missing or non-numeric code")
    count = record.size
    if not 0 < cycles < count / 2 or int(cycles) != cycles:
        raise MeasurementError(f"{cycles} cycles can't be resolved in {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not coherent (common factor)")

    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("the record holds no sine at the given frequency")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sine_codes(count, cycles, amplitude, offset=512.0, phase=0.3, bits=10):
    """An ideal quantised sine, for known answers in tests and planning."""
    index = np.arange(count)
    wave = offset + amplitude * np.sin(2 * np.pi * cycles * index / count + phase)
    return np.clip(np.round(wave), 0, 2 ** bits - 1)
