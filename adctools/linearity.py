"""Code errors at DC inputs."""

import numpy as np

from . import MeasurementError


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a missing or non-numeric value")
    return array


def max_error_lsb(inputs, codes):
    """Largest distance of a code from the least-squares line through all codes, in LSB."""
    inputs = _checked(inputs, "the inputs")
    codes = _checked(codes, "the codes")
    if inputs.size != codes.size:
        raise MeasurementError(f"{inputs.size} inputs but {codes.size} codes")
    if inputs.size < 3 or np.ptp(inputs) == 0:
        raise MeasurementError("a straight-line fit needs at least 3 distinct inputs")
    slope, intercept = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise MeasurementError(f"the codes do not rise with the input (slope {slope:.3g})")
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def agree_lsb(first, second):
    """Largest difference between two code lists taken at the same inputs."""
    first = _checked(first, "the first codes")
    second = _checked(second, "the second codes")
    if first.size != second.size:
        raise MeasurementError(f"{first.size} codes against {second.size}")
    return float(np.max(np.abs(first - second)))


def ideal_code(differential, vr):
    """Code of an ideal converter for a differential input, full scale +-vr."""
    return np.clip(np.floor(512 + np.asarray(differential) * 512 / vr + 0.5), 0, 1023)
