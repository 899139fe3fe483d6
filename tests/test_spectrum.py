import math

import numpy as np
import pytest

from adctools import MeasurementError
from adctools.spectrum import sine_codes, sndr_db


def test_ideal_10_bit_sine_is_near_62_db():
    codes = sine_codes(1024, 13, 511)
    assert 60.5 < sndr_db(codes, 13) < 63


def test_half_amplitude_costs_6_db():
    full = sndr_db(sine_codes(4096, 33, 500), 33)
    half = sndr_db(sine_codes(4096, 33, 250), 33)
    assert 5 < full - half < 7


def test_known_distortion():
    index = np.arange(64)
    codes = 512 + 400 * np.sin(2 * np.pi * 3 * index / 64) + 4 * np.sin(2 * np.pi * 9 * index / 64)
    assert sndr_db(codes, 3) == pytest.approx(20 * math.log10(400 / 4), abs=0.01)


def test_wrong_bin_is_refused_or_low():
    codes = sine_codes(64, 3, 400)
    assert sndr_db(codes, 5) < 0


@pytest.mark.parametrize("codes, cycles", [
    ([512] * 4, 1),
    (sine_codes(64, 4, 400), 4),
    (sine_codes(64, 3, 400), 40),
    ([512, float("nan")] * 16, 3),
    (np.full(32, 512.0), 3),
])
def test_bad_records_fail(codes, cycles):
    with pytest.raises(MeasurementError):
        sndr_db(codes, cycles)
