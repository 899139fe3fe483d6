import numpy as np
import pytest

from adctools import MeasurementError
from adctools.calibration import aalpha_readings, gain_span


def falling_gain(levels, knee=1.4, slope=100.0, flat=58.0):
    """flat dB up to the knee, then falling slope dB a volt"""
    return np.where(levels < knee, flat, flat - slope * (levels - knee))


def test_top_where_gain_crosses_floor():
    levels = np.round(np.arange(0.6, 1.801, 0.02), 2)
    low, high = gain_span(levels, falling_gain(levels))
    assert low == pytest.approx(0.6)
    assert high == pytest.approx(1.4 + 13 / 100, abs=1e-9)


def test_both_ends_cross():
    levels = np.linspace(0.6, 1.8, 61)
    gains = 58.0 - 400.0 * (levels - 1.1) ** 2
    low, high = gain_span(levels, gains)
    half = np.sqrt(13 / 400)
    assert low == pytest.approx(1.1 - half, abs=2e-3)
    assert high == pytest.approx(1.1 + half, abs=2e-3)
    assert low < 1.1 < high


def test_span_around_the_peak_only():
    levels = np.linspace(0.6, 1.8, 61)
    gains = np.full(levels.size, 50.0)
    gains[10] = 30.0
    gains[30] = 55.0
    low, high = gain_span(levels, gains)
    assert low == pytest.approx(levels[11] - (levels[11] - levels[10]) * 5 / 20)
    assert high == pytest.approx(1.8)


def test_no_span_fails():
    levels = np.linspace(0.6, 1.8, 61)
    with pytest.raises(MeasurementError, match="peaks"):
        gain_span(levels, np.full(levels.size, 40.0))


def test_falling_levels_fail():
    levels = np.linspace(1.8, 0.6, 61)
    with pytest.raises(MeasurementError):
        gain_span(levels, falling_gain(levels))


def test_readings_from_one_line():
    log = "Note: op\naalpha_db 57.4 58.1 -1.2\nNote: Simulation executed from .control section\n"
    assert list(aalpha_readings(log, 3)) == [57.4, 58.1, -1.2]


def test_readings_count_and_garbage_fail():
    with pytest.raises(MeasurementError, match="not 4"):
        aalpha_readings("aalpha_db 57.4 58.1 -1.2\n", 4)
    with pytest.raises(MeasurementError, match="could not be read"):
        aalpha_readings("aalpha_db 57.4 nan? -1.2\n", 3)
    with pytest.raises(MeasurementError, match="not one"):
        aalpha_readings("no readings\n", 3)
