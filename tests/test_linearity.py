import numpy as np
import pytest

from adctools import MeasurementError
from adctools.linearity import agree_lsb, ideal_code, max_error_lsb


def test_straight_codes_have_no_error():
    inputs = np.linspace(-0.7, 0.7, 16)
    assert max_error_lsb(inputs, 512 + 640 * inputs) == pytest.approx(0, abs=1e-9)


def test_one_wrong_code_shows():
    inputs = np.linspace(-0.7, 0.7, 16)
    codes = 512 + 640 * inputs
    codes[5] += 3
    assert 2.5 < max_error_lsb(inputs, codes) < 3


def test_gain_error_alone_is_fitted_out():
    inputs = np.linspace(-0.7, 0.7, 16)
    assert max_error_lsb(inputs, 512 + 1.03 * 640 * inputs) == pytest.approx(0, abs=1e-9)


def test_falling_codes_fail():
    inputs = np.linspace(-0.7, 0.7, 16)
    with pytest.raises(MeasurementError):
        max_error_lsb(inputs, 512 - 640 * inputs)


def test_agreement_picks_the_largest_either_way():
    assert agree_lsb([10, 20, 30], [10, 23, 29]) == 3
    assert agree_lsb([10, 23, 29], [10, 20, 30]) == 3
    assert agree_lsb([10, 20, 31], [14, 20, 30]) == 4


@pytest.mark.parametrize("first, second", [([], []), ([1, 2], [1]), ([1, float("nan")], [1, 2])])
def test_bad_code_lists_fail(first, second):
    with pytest.raises(MeasurementError):
        agree_lsb(first, second)


def test_ideal_code_scale():
    assert ideal_code(0.0, 0.8) == 512
    assert ideal_code(0.8 / 512, 0.8) == 513
    assert ideal_code(-0.8, 0.8) == 0
    assert ideal_code(0.9, 0.8) == 1023
