import math

import numpy as np
import pytest

from adctools import MeasurementError
from adctools.calibration import CONVERTING, SIDE_OFFSET, SIDE_PAIRS, Servo
from adctools.servo import Side, drift, fit, hold_rate, larger_shift, line, settling_point, worst_drift


def side_runs(settle, factor, starts, pairs=4, noise=0.0, seed=1, curve=0.0):
    """Two closed-loop runs of a servo whose pair gain is 8 + 4.45 (v - settle) + curve (v - settle)^2
    and whose update removes the share factor of the gain error, with seeded update noise.
    The first pair of each run, measured at the start, is left out as the benches do."""
    generator = np.random.default_rng(seed)
    sides = []
    for start in starts:
        value, windows, gains = start, [], []
        for _ in range(pairs):
            gain = 8.0 + 4.45 * (value - settle) + curve * (value - settle) ** 2
            gains.append((value, gain))
            value += -factor * (gain - 8.0) / 4.45 + noise * generator.standard_normal()
            windows.append(value)
        sides.append(Side(start, windows, gains[1:]))
    return sides


def test_line_known_answer():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([1.0, 3.1, 4.9, 7.0])
    found = line(x, y)
    # textbook simple regression
    slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    residual = y - (y.mean() - slope * x.mean()) - slope * x
    sigma = math.sqrt(np.sum(residual ** 2) / 2)
    assert found.slope == pytest.approx(slope)
    assert found.intercept == pytest.approx(y.mean() - slope * x.mean())
    assert found.slope_se == pytest.approx(sigma / math.sqrt(np.sum((x - x.mean()) ** 2)))
    assert found.se_at(x.mean()) == pytest.approx(sigma / 2)


@pytest.mark.parametrize("factor", [0.05, 0.108, 0.5])
def test_settling_point_and_loop_factor_exact(factor):
    point = settling_point(side_runs(1.109, factor, (1.079, 1.139)))
    assert point.vctrl == pytest.approx(1.109, abs=1e-9)
    assert point.loop_factor == pytest.approx(factor, rel=1e-9)
    assert point.gain == pytest.approx(8.0, abs=1e-9)
    assert point.gain_slope == pytest.approx(4.45, rel=1e-9)


def test_standard_error_matches_the_scatter_of_repeats():
    found, errors = [], []
    for seed in range(300):
        point = settling_point(side_runs(1.109, 0.1, (1.079, 1.139), noise=1e-4, seed=seed))
        found.append(point.vctrl)
        errors.append(point.vctrl_se)
    assert np.mean(found) == pytest.approx(1.109, abs=2e-4)
    assert np.median(errors) == pytest.approx(np.std(found), rel=0.25)


def test_acceptance_figure_in_gain():
    sides = side_runs(1.109, 0.1, (1.079, 1.139), noise=1e-4, seed=3)
    point = settling_point(sides)
    # 1.8 mV of vctrl is 0.1% of a gain of 8 at 4.45 /V
    point.vctrl_se = 1.8e-3
    assert point.se_pct(4.45, 8.0) == pytest.approx(0.1, rel=0.01)
    assert point.se_pct(-4.45, 8.0) == pytest.approx(0.1, rel=0.01)


def test_noisy_point_is_accepted_and_bad_one_is_not():
    quiet = settling_point(side_runs(1.109, 0.1, (1.079, 1.139), noise=3e-5, seed=5))
    loud = settling_point(side_runs(1.109, 0.1, (1.079, 1.139), noise=2e-3, seed=5))
    assert quiet.se_pct(4.45, 8.0) < 0.05 < loud.se_pct(4.45, 8.0)


def test_side_order_does_not_matter():
    sides = side_runs(1.109, 0.1, (1.079, 1.139), noise=1e-4, seed=7)
    forward, backward = settling_point(sides), settling_point(sides[::-1])
    assert forward.vctrl == pytest.approx(backward.vctrl)
    assert forward.vctrl_se == pytest.approx(backward.vctrl_se)


def test_curved_gain_leaves_the_gain_at_the_point_unbiased():
    # the update follows the gain error, so both lines bend alike and the gain at
    # the fitted zero is the settled gain, while the zero itself moves
    point = settling_point(side_runs(1.109, 0.1, (1.079, 1.139), curve=-3.0))
    assert point.gain == pytest.approx(8.0, abs=2e-4)
    assert point.vctrl == pytest.approx(1.109, abs=3e-3)


def dc_curve(v):
    """a DC gain sweep that bends over the side runs, 8.04 at 1.109 V"""
    return 8.04 + 4.5 * (v - 1.109) - 17.0 * (v - 1.109) ** 2


def bent_runs(settle=1.109, factor=0.06, starts=(1.079, 1.139), pairs=4):
    """updates linear in vctrl, as the converter's, and pair gains 0.98 of the DC curve plus 0.16"""
    sides = []
    for start in starts:
        value, windows, gains = start, [], []
        for _ in range(pairs):
            gains.append((value, 0.98 * dc_curve(value) + 0.16))
            value += -factor * (value - settle)
            windows.append(value)
        sides.append(Side(start, windows, gains[1:]))
    return sides


def test_gain_along_the_dc_curve_is_exact_where_the_line_reads_low():
    expected = 0.98 * 8.04 + 0.16
    straight = settling_point(bent_runs())
    curved = settling_point(bent_runs(), shape=dc_curve)
    assert curved.vctrl == straight.vctrl == pytest.approx(1.109, abs=1e-9)
    assert curved.gain == pytest.approx(expected, abs=1e-9)
    assert straight.gain < expected - 1e-3
    assert curved.gain_slope == pytest.approx(0.98 * 4.5, rel=1e-4)


def test_two_updates_give_the_secant():
    point = settling_point(side_runs(1.2, 0.1, (1.17, 1.23), pairs=2))
    assert point.vctrl == pytest.approx(1.2, abs=1e-9)
    assert math.isnan(point.vctrl_se)


def test_rising_update_fails():
    with pytest.raises(MeasurementError, match="grows with vctrl"):
        settling_point(side_runs(1.109, -0.1, (1.079, 1.139)))


@pytest.mark.parametrize("starts", [(1.079, 1.099), (1.099, 1.079)])
def test_runs_on_one_side_fail(starts):
    # both runs start below the point: the fit's zero lies outside them
    with pytest.raises(MeasurementError, match="outside the starts"):
        settling_point(side_runs(1.109, 0.1, starts))


def test_run_moving_away_fails():
    sides = side_runs(1.109, 0.1, (1.079, 1.139))
    sides[1].windows = [1.139 + 0.0003 * k for k in range(1, 5)]
    with pytest.raises(MeasurementError):
        settling_point(sides)


@pytest.mark.parametrize("windows", [[1.1], [1.1, float("nan")], []])
def test_runs_need_two_windows(windows):
    with pytest.raises(MeasurementError, match="update windows"):
        Side(1.1, windows).updates


def test_fit_refuses_garbled_points():
    with pytest.raises(MeasurementError):
        line([1.0, 2.0, float("nan")], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        line([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        fit([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("slope", [1e-4, -6e-4, 0.0])
def test_drift_is_the_slope_not_the_scatter(slope):
    frames = np.arange(4, 10)
    generator = np.random.default_rng(11)
    levels = 0.8 + slope * frames + 3e-4 * generator.standard_normal(frames.size)
    found = drift(frames, levels)
    assert abs(found.per_frame - slope) < 3 * found.se
    assert 3e-4 / 6 < found.se < 3e-4


def test_worst_drift_either_order():
    frames = np.arange(6)
    small, large = 0.9 + 1e-5 * frames, 0.8 - 3e-4 * frames
    assert worst_drift(frames, [small, large]).per_frame == pytest.approx(-3e-4)
    assert worst_drift(frames, [large, small]).per_frame == pytest.approx(-3e-4)


def test_drift_needs_three_frames():
    with pytest.raises(MeasurementError):
        drift([3, 4], [0.8, 0.8])


def test_hold_rate_removes_the_source_coupling():
    frames = np.arange(11, 18)
    generator = np.random.default_rng(2)
    source = 0.35 + 2e-3 * generator.standard_normal(frames.size)
    vctrl = 1.109 + 0.1e-6 * frames + 0.11 * source
    found = hold_rate(frames, vctrl, source)
    assert found.per_frame == pytest.approx(0.1e-6, abs=1e-12)


def test_hold_rate_needs_six_frames():
    with pytest.raises(MeasurementError, match="six|6"):
        hold_rate(np.arange(5), np.zeros(5), np.arange(5) ** 2)


def test_larger_shift_either_order():
    assert larger_shift(-2e-3, 1e-4) == -2e-3
    assert larger_shift(1e-4, -2e-3) == -2e-3


class ModelServo(Servo):
    """A Servo whose side runs come from the servo model of side_runs, settling at settle."""

    def __init__(self, settle):
        super().__init__(conditions=None, root=None)
        self.settle_at, self.made = settle, []

    def sides(self, trim, predicted, pairs=SIDE_PAIRS, converting=CONVERTING):
        starts = (predicted - SIDE_OFFSET, predicted + SIDE_OFFSET)
        self.made.append(starts)
        return [(side, None, None) for side in side_runs(self.settle_at, 0.08, starts, pairs=pairs)]


def test_settle_keeps_a_prediction_that_brackets_the_point():
    bench = ModelServo(1.2294 + 0.01)
    _, point = bench.settle(3, 1.2294)
    assert bench.made == [(1.2294 - SIDE_OFFSET, 1.2294 + SIDE_OFFSET)]
    assert bench.restarted is None
    assert point.vctrl == pytest.approx(1.2394, abs=1e-9)


@pytest.mark.parametrize("miss", [0.0363, -0.0363])
def test_settle_runs_the_pair_again_about_the_zero_it_found(miss):
    # the point lies 6 mV past the upper (or lower) run, as at ff 85 C
    bench = ModelServo(1.2294 + miss)
    sides, point = bench.settle(3, 1.2294)
    assert len(bench.made) == 2
    assert bench.restarted == pytest.approx(1.2294 + miss, abs=1e-9)
    assert [side.start for side, _, _ in sides] == pytest.approx(list(bench.made[1]))
    assert point.vctrl == pytest.approx(1.2294 + miss, abs=1e-9)


def test_settle_runs_again_once_only():
    # a point that moves on between the pairs (as if the first runs had misled) is
    # missed by the second pair too: that is a failure, not a third pair
    bench = ModelServo(1.2294 + 0.0363)
    made = bench.sides

    def moving(trim, predicted, pairs=SIDE_PAIRS, converting=CONVERTING):
        if bench.made:
            bench.settle_at += 0.05
        return made(trim, predicted, pairs, converting)

    bench.sides = moving
    with pytest.raises(MeasurementError, match="outside the starts"):
        bench.settle(3, 1.2294)
    assert len(bench.made) == 2
