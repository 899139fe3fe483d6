"""Settling point of the gain servo, found as the fixed point of the real loop.

A run started with the filter capacitor at v0 gives vctrl at successive
update windows; the change between two windows, measured at the first of
them, is the servo's step g(v). The settling point is g(v) = 0, and the loop
factor is -dg/dv, the share of the error that one update removes.
"""

import dataclasses
import math

from . import MeasurementError


@dataclasses.dataclass
class Step:
    start: float
    at: float
    change: float


@dataclasses.dataclass
class FixedPoint:
    vctrl: float
    loop_factor: float
    steps: list

    def remaining_gain_pct(self, change, gain_slope, gain):
        """Gain error, in percent, that a remaining change per update stands for."""
        if self.loop_factor <= 0:
            raise MeasurementError("the loop factor is not positive")
        return abs(change) / self.loop_factor * abs(gain_slope) / gain * 100


def step_from_windows(start, windows):
    """The servo step from vctrl read at consecutive update windows."""
    values = [float(value) for value in windows]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"a servo step needs two update windows, got {windows!r}")
    return Step(start, values[0], values[1] - values[0])


def find(run, low, high, bracket=0.010, most=8):
    """Secant steps between bracketing starts until the bracket is within +-bracket.

    run(v0) returns a Step. Each new start lies half a bracket past the
    secant estimate, on the side of the farther end, so that a curved g(v)
    can't hold one end still.
    """
    steps = [run(low), run(high)]
    lower, upper = sorted(steps, key=lambda step: step.at)
    if not lower.change > 0 > upper.change:
        raise MeasurementError(
            f"the starts {low:.3f} V and {high:.3f} V do not bracket the settling point "
            f"({lower.change * 1e3:+.2f} mV a pair at {lower.at:.4f} V, {upper.change * 1e3:+.2f} at {upper.at:.4f} V)")
    while upper.at - lower.at > 2 * bracket:
        if len(steps) >= most + 2:
            raise MeasurementError(f"no bracket within +-{bracket * 1e3:.0f} mV after {most} secant steps")
        slope = (upper.change - lower.change) / (upper.at - lower.at)
        estimate = lower.at - lower.change / slope
        # aim half a bracket past the estimate, towards the farther end, so
        # that the end near the estimate is not the only one to move
        side = 1 if upper.at - estimate > estimate - lower.at else -1
        spread = 1 + slope
        spread = math.copysign(max(abs(spread), 0.2), spread)
        middle = run(estimate + side * min(bracket / 2 / abs(spread), 3 * bracket) * math.copysign(1, spread))
        steps.append(middle)
        if middle.change > 0:
            lower = middle
        else:
            upper = middle
    slope = (upper.change - lower.change) / (upper.at - lower.at)
    point = lower.at - lower.change / slope
    _check_signs(point, steps)
    return FixedPoint(point, -slope, steps)


def _check_signs(point, steps):
    wrong = [step for step in steps if (step.at - point) * step.change > 0]
    if wrong:
        raise MeasurementError(
            "the servo step keeps no single sign on each side of the settling point: "
            + ", ".join(f"{step.change * 1e3:+.2f} mV at {step.at:.4f} V" for step in wrong))
