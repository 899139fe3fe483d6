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
# a settled circuit must also have settled at the right place: a bias left at
# zero current keeps every node still, so each final level has a band
LEVELS = {"bias_ota_ua": ("i(vmota)", 12e-6, 40e-6, 1e6), "bias_res_ua": ("i(vmres)", 12e-6, 40e-6, 1e6),
          "bias_err_ua": ("i(vmerr)", 12e-6, 40e-6, 1e6), "vcmo_v": ("v(vcmo)", 0.77, 0.83, 1.0),
          "ota_cm_v": (("v(vop)", "v(von)"), 0.75, 0.85, 1.0), "resamp_cm_v": (("v(rop)", "v(ron)"), 0.85, 0.95, 1.0)}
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
        # not settled within the run: the whole run is the figure, which fails the row
        return time[-1] - RAMP_END, False
    return (time[outside[-1]] if outside.size else time[0]) - RAMP_END, True


def final_levels(waves):
    """Each watched level's mean over the last FINAL of the run, and whether it lies in its band."""
    found = {}
    for name, (vectors, low, high, _) in LEVELS.items():
        values = sum(waves[vector] for vector in vectors) / len(vectors) if isinstance(vectors, tuple) else waves[vectors]
        time, means = period_mean(waves.time, values)
        value = float(means[time >= time[-1] - FINAL].mean())
        found[name] = (value, low <= value <= high)
    return found


def main():
    waves = Waves(Path(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    levels = final_levels(waves)
    for name, (value, _) in levels.items():
        print(f"final_{name} = {value * LEVELS[name][3]:.4f}")
    print(f"levels_out = {sum(not inside for _, inside in levels.values())}")

    times = {}
    for name, (vectors, band) in WATCHED.items():
        values = sum(waves[vector] for vector in vectors) / len(vectors) if isinstance(vectors, tuple) else waves[vectors]
        times[name], settled = settle_time(waves.time, values, band)
        if not settled:
            print(f"startup: {name} still moves at the end of the run", file=sys.stderr)
    for name, seconds in times.items():
        print(f"settle_{name}_ns = {max(seconds, 0) * 1e9:.1f}")
    print(f"settle_ns = {max(0.0, max(times.values())) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
