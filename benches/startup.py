#!/usr/bin/env python3
"""settle_ns: from the end of the supply ramp until the references, the bias and
both common-mode loops stay within their bands for good."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.wave import Waves  # noqa: E402

RAMP_END = 200e-9
# band and the window at the end of the run that gives the final value
WATCHED = {"vcmo": ("v(vcmo)", 1e-3), "ota_cm": (("v(vop)", "v(von)"), 1e-3),
           "resamp_cm": (("v(rop)", "v(ron)"), 1e-3), "supply_current": ("i(vsup)", 5e-6)}
FINAL = 200e-9
# the switched-capacitor CMFB ripples at the clock: judge the mean over each 5 ns period
PERIOD = 5e-9


def period_mean(time, values):
    grid = np.arange(time[0], time[-1], PERIOD / 50)
    even = np.interp(grid, time, values)
    means = np.convolve(even, np.ones(50) / 50, mode="valid")
    return grid[49:], means


def settle_time(time, values, band):
    time, values = period_mean(time, values)
    final = values[time >= time[-1] - FINAL].mean()
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size and time[outside[-1]] >= time[-1] - FINAL:
        raise MeasurementError(f"still moving at the end of the run ({final:.4g} final)")
    return (time[outside[-1]] if outside.size else time[0]) - RAMP_END


def main():
    waves = Waves(Path(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    times = {}
    for name, (vectors, band) in WATCHED.items():
        values = sum(waves[vector] for vector in vectors) / len(vectors) if isinstance(vectors, tuple) else waves[vectors]
        try:
            times[name] = settle_time(waves.time, values, band)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    for name, seconds in times.items():
        print(f"settle_{name}_ns = {max(seconds, 0) * 1e9:.1f}")
    print(f"settle_ns = {max(0.0, max(times.values())) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
