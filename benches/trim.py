#!/usr/bin/env python3
"""trim: the degeneration trim code found on transistors at 27 C and 1.8 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.calibration import TRIM_CODES, Servo, cpu_minutes, servo_range  # noqa: E402
from adctools.converter import Conditions  # noqa: E402


def main():
    bench = Servo(Conditions.from_environment(), Path.cwd())
    middle = servo_range(bench, room=True).middle
    sweeps = {code: servo_range(bench, trim=code, room=True) for code in TRIM_CODES}
    code, points = bench.trim(middle, sweeps)
    for tried, vctrl in sorted(points.items()):
        print(f"vctrl_code{tried} = {vctrl:.5f}")
    print(f"vctrl_middle = {middle:.4f}")
    print(f"trim_code = {code}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
