"""Settling point of the gain servo from short closed-loop runs, by a line fit.

Each update (the change of vctrl between consecutive update windows) is a
point (v, dv). Near the settling point dv = -k (v - v*), where k is the loop
factor, so a straight line through every update of two runs started on
either side gives k, v* and their standard errors.
"""

import dataclasses
import math

import numpy as np

from . import MeasurementError


@dataclasses.dataclass
class Line:
    slope: float
    intercept: float
    covariance: np.ndarray
    residual: float
    count: int

    def __call__(self, x):
        return self.intercept + self.slope * x

    @property
    def slope_se(self):
        return math.sqrt(self.covariance[1, 1])

    def se_at(self, x):
        """Standard error of the fitted value at x."""
        return math.sqrt(self.covariance[0, 0] + 2 * x * self.covariance[0, 1] + x * x * self.covariance[1, 1])


def fit(x, y, columns=None):
    """Least squares of y on a constant and x (and any further columns), with the
    coefficients' covariance from the residual scatter."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    matrix = np.column_stack([np.ones_like(x), x] + [np.asarray(column, float) for column in (columns or [])])
    if x.ndim != 1 or x.size != y.size or not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(y)):
        raise MeasurementError(f"a fit needs finite points of equal count, got {x.size} and {y.size}")
    if x.size <= matrix.shape[1]:
        raise MeasurementError(f"a fit of {matrix.shape[1]} coefficients needs more than {matrix.shape[1]} points, "
                               f"got {x.size}")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("the points of a fit don't vary independently")
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residuals = y - matrix @ coefficients
    variance = float(residuals @ residuals) / (x.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return coefficients, covariance, math.sqrt(variance)


def line(x, y):
    coefficients, covariance, residual = fit(x, y)
    return Line(float(coefficients[1]), float(coefficients[0]), covariance[:2, :2], residual, len(x))


@dataclasses.dataclass
class Side:
    """One closed-loop run: vctrl at its update windows and the gains of the pairs that made
    its updates, each with the vctrl it was measured at."""

    start: float
    windows: list
    pairs: list = dataclasses.field(default_factory=list)    # (vctrl, gain)

    @property
    def updates(self):
        values = [float(value) for value in self.windows]
        if len(values) < 2 or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"a run started at {self.start:.4f} V gave {len(values)} update windows, "
                                   "and an update needs two")
        return [(values[k], values[k + 1] - values[k]) for k in range(len(values) - 1)]


@dataclasses.dataclass
class SettlingPoint:
    vctrl: float
    vctrl_se: float
    loop_factor: float
    loop_factor_se: float
    updates: list
    gain: float = math.nan
    gain_se: float = math.nan
    gain_slope: float = math.nan

    def se_pct(self, gain_slope, gain):
        """Standard error of the settling point, as a share of gain in percent."""
        return self.vctrl_se * abs(gain_slope) / gain * 100


def update_line(sides):
    """The line through every update of the runs, and its zero, where vctrl stops moving."""
    updates = [update for side in sides for update in side.updates]
    at = np.array([value for value, _ in updates])
    change = np.array([step for _, step in updates])
    if len(updates) == 2:
        if at[1] == at[0]:
            raise MeasurementError("two updates at one vctrl: no line through them")
        slope = (change[1] - change[0]) / (at[1] - at[0])
        fitted = Line(float(slope), float(change[0] - slope * at[0]), np.full((2, 2), np.nan), math.nan, 2)
    else:
        fitted = line(at, change)
    if not fitted.slope < 0:
        raise MeasurementError(f"the update grows with vctrl ({fitted.slope:+.4f} a pair): the loop does not settle "
                               "between " + ", ".join(f"{side.start:.4f} V" for side in sides))
    return fitted, updates, -fitted.intercept / fitted.slope


def bracketed(sides, point):
    starts = [side.start for side in sides]
    return min(starts) < point < max(starts)


def settling_point(sides, shape=None):
    """The line through every update of the runs; its zero is the settling point.

    The runs' starts must lie on both sides of the point, and each run must
    move vctrl towards it: the runs started below it rise on average and
    those above fall. The pair gains are fitted against vctrl, or against
    shape(vctrl) where the gain's own curve over vctrl is given (the DC sweep),
    so that its bend between the runs does not bias the gain at the point.
    """
    fitted, updates, point = update_line(sides)
    # delta method on v* = -a / b
    gradient = np.array([-1 / fitted.slope, fitted.intercept / fitted.slope ** 2])
    spread = math.sqrt(gradient @ fitted.covariance @ gradient) if len(updates) > 2 else math.nan
    if not bracketed(sides, point):
        raise MeasurementError(f"the settling point {point:.4f} V lies outside the starts "
                               + ", ".join(f"{side.start:.4f} V" for side in sides) + ", so one side was never run")
    for side in sides:
        mean = float(np.mean([step for _, step in side.updates]))
        if (side.start - point) * mean >= 0:
            raise MeasurementError(f"the run started at {side.start:.4f} V moves {mean * 1e3:+.3f} mV a pair, away "
                                   f"from the settling point {point:.4f} V or not at all")
    found = SettlingPoint(point, spread, -fitted.slope, fitted.slope_se if len(updates) > 2 else math.nan, updates)
    pairs = [pair for side in sides for pair in side.pairs]
    if len(pairs) > 2:
        levels = np.array([value for value, _ in pairs])
        if shape is None:
            x, at, per_volt = levels, point, 1.0
        else:
            # gain = a + b shape(v); its slope at the point by a central difference of the shape
            step = 1e-3
            x, at = shape(levels), shape(point)
            per_volt = (shape(point + step) - shape(point - step)) / (2 * step)
        gains = line(x, [gain for _, gain in pairs])
        found.gain, found.gain_se, found.gain_slope = gains(at), gains.se_at(at), gains.slope * per_volt
    return found


@dataclasses.dataclass
class Rate:
    """Change a frame of a reading, with its standard error."""

    per_frame: float
    se: float
    count: int


def drift(frames, levels):
    """Slope of frame means against the frame number."""
    if len(frames) < 3:
        raise MeasurementError(f"a drift needs at least 3 frames, got {len(frames)}")
    fitted = line(frames, levels)
    return Rate(fitted.slope, fitted.slope_se, len(frames))


def worst_drift(frames, modes):
    """The larger drift of several common modes, each fitted over the same frames."""
    rates = [drift(frames, levels) for levels in modes]
    return max(rates, key=lambda rate: abs(rate.per_frame))


HOLD_FRAMES = 6


def hold_rate(frames, vctrl, source_mode):
    """vctrl's change a converting frame, fitted against the frame number and the
    degeneration MOS's source common mode, which couples to vctrl through its gate."""
    if len(frames) < HOLD_FRAMES:
        raise MeasurementError(f"the hold fit needs at least {HOLD_FRAMES} converting frames, got {len(frames)}")
    coefficients, covariance, _ = fit(frames, vctrl, [source_mode])
    return Rate(float(coefficients[1]), math.sqrt(covariance[1, 1]), len(frames))


def larger_shift(first, second):
    """The shift of larger size, keeping its sign."""
    return first if abs(first) >= abs(second) else second
