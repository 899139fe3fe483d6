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


class FakeWaves:
    """Common modes that drift a fixed amount a frame, with alternating scatter."""

    def __init__(self, drift, scatter):
        from adctools.converter import FRAME
        self.drift, self.scatter, self.frame = drift, scatter, FRAME

    def at(self, name, times):
        frames = np.round((np.asarray(times) - frame_start(0)) / self.frame)
        level = 0.8 + self.drift * frames + self.scatter * (-1) ** frames
        return level if name.endswith("p)") else level


@pytest.mark.parametrize("drift, scatter", [(1e-4, 4e-4), (-6e-4, 2e-4), (0.0, 5e-4)])
def test_drift_is_the_slope_not_the_scatter(drift, scatter):
    from adctools.converter import common_mode_drift
    found = common_mode_drift(FakeWaves(drift, scatter), range(3, 7))
    # four frames leave 0.4 of an alternating scatter in the slope
    assert found == pytest.approx(abs(drift), abs=0.41 * scatter)


def test_drift_needs_two_frames():
    from adctools.converter import common_mode_drift
    with pytest.raises(MeasurementError):
        common_mode_drift(FakeWaves(0, 0), [3])
