import re

import numpy as np
import pytest

from adctools import MeasurementError
from adctools.converter import TICK, VCM, cal_source, frame_start, input_steps


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_each_frame_samples_its_own_level():
    levels = [0.0123, -0.3456, 0.5432, -0.7001]
    text = input_steps(levels, first_frame=2)
    lines = text.splitlines()
    times_p, values_p = pwl_points(lines[0])
    times_n, values_n = pwl_points(lines[2])
    assert np.all(np.diff(times_p) > 0)
    for index, level in enumerate(levels):
        # bank A samples when az opens at R(8)
        when = frame_start(2 + index) + 8 * TICK
        positive = np.interp(when, times_p, values_p)
        negative = np.interp(when, times_n, values_n)
        assert positive - negative == pytest.approx(level, abs=1e-6)
        assert (positive + negative) / 2 == pytest.approx(VCM, abs=1e-6)


def test_cal_high_over_its_frames_only():
    line = cal_source([3, 4], 1.8)
    times, values = pwl_points(line)
    for frame, wanted in [(1, 0), (2, 0), (3, 1.8), (4, 1.8), (5, 0)]:
        # the logic takes cal at the end of the frame before
        assert np.interp(frame_start(frame) - TICK, times, values) == pytest.approx(wanted)
