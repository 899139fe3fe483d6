import math

import pytest

from adctools import MeasurementError
from adctools.servo import find, step_from_windows


def loop(settle, factor, curve=0.0, warmup=0.0):
    """A servo whose update maps v to v - factor (v - settle) - curve (v - settle)^2,
    started at start + warmup (the drift of vctrl before the first pair)."""

    def update(value):
        return value - factor * (value - settle) - curve * (value - settle) ** 2

    def run(start):
        first = update(start + warmup)
        return step_from_windows(start, [first, update(first)])

    return run


@pytest.mark.parametrize("factor", [0.02, 0.1, 0.5, 0.96])
def test_known_loop(factor):
    found = find(loop(0.95, factor), 0.90, 1.00)
    assert found.vctrl == pytest.approx(0.95, abs=1e-4)
    assert found.loop_factor == pytest.approx(factor, rel=0.02)


def test_concave_curve_point_is_not_biased():
    # starts 100 mV apart on a curved step: a single interpolation lands mV off
    found = find(loop(0.95, 0.1, curve=0.3), 0.90, 1.00)
    assert found.vctrl == pytest.approx(0.95, abs=1e-3)
    assert abs(found.steps[-1].at - 0.95) < 0.010


def test_ringing_loop_reads_above_one():
    found = find(loop(0.95, 1.3), 0.90, 1.00)
    assert found.loop_factor == pytest.approx(1.3, rel=0.02)


def test_starts_below_the_point_are_extended():
    found = find(loop(1.20, 0.1), 0.90, 1.00)
    assert found.vctrl == pytest.approx(1.20, abs=1e-3)


def test_drift_before_the_first_pair_is_allowed_for():
    # vctrl falls 40 mV before the first update window, as in the converter
    found = find(loop(1.12, 0.07, warmup=-0.04), 1.05, 1.15)
    assert found.vctrl == pytest.approx(1.12, abs=1e-3)
    assert found.loop_factor == pytest.approx(0.07, rel=0.02)


def test_point_out_of_reach_fails():
    # the gain never reaches its target: the step shrinks but keeps its sign
    def run(start):
        first = start + 0.005 * math.exp(-4 * start)
        return step_from_windows(start, [first, first + 0.005 * math.exp(-4 * first)])

    with pytest.raises(MeasurementError, match="no bracket"):
        find(run, 0.90, 1.00, most=4)


def test_wrong_sign_loop_fails():
    with pytest.raises(MeasurementError):
        find(loop(0.95, -0.1), 0.90, 1.00)


def test_steps_need_two_windows():
    with pytest.raises(MeasurementError):
        step_from_windows(0.9, [0.91])
    with pytest.raises(MeasurementError):
        step_from_windows(0.9, [0.91, float("nan")])


def test_remaining_error_in_gain():
    found = find(loop(0.95, 0.1), 0.90, 1.00)
    # 0.1 mV a pair at a loop factor of 0.1 is 1 mV of vctrl; at 0.4 V/V per V of vctrl on 8 V/V, 0.005 %
    assert found.remaining_gain_pct(1e-4, 0.4, 8.0) == pytest.approx(0.005, rel=0.05)
