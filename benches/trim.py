#!/usr/bin/env python3
"""trim: the degeneration trim code found on transistors at 27 C and 1.8 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.calibration import Servo, servo_range  # noqa: E402
from adctools.converter import Conditions  # noqa: E402


def main():
    bench = Servo(Conditions.from_environment(), Path.cwd())
    room = servo_range(bench, room=True)
    code, gains = bench.trim(room)
    for tried, gain in sorted(gains.items()):
        print(f"gain_code{tried} = {gain:.5f}")
    print(f"gain_check = {bench.check(code, room)[0]:.5f}")
    print(f"vctrl_middle = {room.middle:.4f}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
