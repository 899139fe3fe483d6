"""Settling point of the gain servo, found as the fixed point of the real loop.

A run started with the filter capacitor at v0 gives vctrl at successive
update windows; the change between two windows, measured at the first of
them, is the servo's step g(v). The settling point is g(v) = 0, and the loop
factor is -dg/dv, the share of the error that one update removes.
"""

import dataclasses
import math

import numpy as np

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


def find(run, low, high, bracket=0.010, most=8, reach=0.05):
    """Secant steps between bracketing starts until the bracket is within +-bracket.

    run(v0) returns a Step. The first update window lies away from the start
    (warm-up drift and the first update), so every new start is placed by a
    straight-line fit of window against start, to put its window where the
    search wants it. Starts that don't bracket the settling point are
    extended by reach past the secant estimate; inside a bracket, each new
    window is aimed half a bracket past the estimate, towards the farther
    end, so that a curved g(v) can't hold one end still.
    """
    steps = [run(low), run(high)]

    def start_for(target):
        starts = np.array([step.start for step in steps])
        windows = np.array([step.at for step in steps])
        if np.ptp(starts) == 0:
            return target - float(np.mean(windows - starts))
        slope, offset = np.polyfit(starts, windows, 1)
        if abs(slope) < 0.1:
            raise MeasurementError("the first update window hardly follows the start of vctrl")
        return (target - offset) / slope

    while True:
        rising = [step for step in steps if step.change > 0]
        falling = [step for step in steps if step.change <= 0]
        if rising and falling:
            lower = max(rising, key=lambda step: step.at)
            upper = min(falling, key=lambda step: step.at)
            if upper.at - lower.at <= 2 * bracket:
                break
            slope = (upper.change - lower.change) / (upper.at - lower.at)
            estimate = lower.at - lower.change / slope
            side = 1 if upper.at - estimate > estimate - lower.at else -1
            target = estimate + side * bracket / 2
        else:
            near = sorted(steps, key=lambda step: abs(step.change))[:2]
            if near[0].at == near[1].at or near[0].change == near[1].change:
                raise MeasurementError("two servo steps alike: no secant through them")
            slope = (near[1].change - near[0].change) / (near[1].at - near[0].at)
            if slope >= 0:
                raise MeasurementError(
                    f"the servo step grows with vctrl ({slope * 1e3:+.2f} mV a pair per V): no settling point near "
                    + ", ".join(f"{step.at:.4f} V" for step in steps))
            estimate = near[0].at - near[0].change / slope
            target = estimate + (reach if falling == [] else -reach)
        if len(steps) >= most + 2:
            raise MeasurementError(
                f"no bracket within +-{bracket * 1e3:.0f} mV after {most} more runs; steps "
                + ", ".join(f"{step.change * 1e3:+.2f} mV at {step.at:.4f} V" for step in steps))
        steps.append(run(start_for(target)))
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
