#!/usr/bin/env python3
"""conv_sine and conv_dc: the transistor converter, trimmed and settled by its
own servo, converting a sine or 16 DC levels."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.calibration import Servo, trimmed  # noqa: E402
from adctools.converter import (FRAME, LSB, TICK, VR, Conditions, Stimulus, frame_start,  # noqa: E402
                                input_sine, input_steps)
from adctools.linearity import max_error_lsb  # noqa: E402
from adctools.spectrum import sndr_db  # noqa: E402
from adctools.wave import codes as read_codes  # noqa: E402

SUPPLIES = (("i(vsup)", "vdd"), ("i(vrp)", 1.3), ("i(vrn)", 0.5), ("i(vcms)", 0.9))


def settled(conditions, root):
    """Trim at 27 C and 1.8 V, then the settling point at this corner."""
    bench = Servo(conditions, root)
    code, _, _, point = trimmed(bench)
    return bench, code, point


def convert(bench, code, vctrl, levels, lines, name):
    """Conversions of consecutive frames after the warm-up, on the whole converter, from the
    servo's last state; the code of frame k leaves in frame k + 1."""
    def make(first, state):
        return Stimulus(frames=first + levels + 2, trim=code, vctrl=vctrl, input_lines=lines(first), state=state,
                        save=tuple(current for current, _ in SUPPLIES) + ("v(xadc.vctrl)", "v(xadc.vop)",
                                                                           "v(xadc.von)", "v(xadc.rop)", "v(xadc.ron)"))

    waves, first = bench.warmed(make, False, name)
    times, found = read_codes(waves, bench.conditions.vdd)
    wanted = [frame_start(first + index + 1) + 2.5 * 5e-9 for index in range(levels)]
    picked = []
    for when in wanted:
        near = np.nonzero(np.abs(times - when) < 2.5e-9)[0]
        if near.size != 1:
            raise MeasurementError(f"no single valid strobe near {when * 1e9:.1f} ns")
        picked.append(found[near[0]])
    return waves, np.array(picked), (frame_start(first), frame_start(first + levels))


def power_mw(waves, window, vdd):
    inside = (waves.time >= window[0]) & (waves.time <= window[1])
    total = 0.0
    for current, volts in SUPPLIES:
        level = vdd if volts == "vdd" else volts
        total += -level * np.trapezoid(waves[current][inside], waves.time[inside])
    return total / (window[1] - window[0]) * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sine", "dc"])
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--cycles", type=int, default=3)
    args = parser.parse_args()
    conditions = Conditions.from_environment()
    root = Path.cwd()
    bench, code, point = settled(conditions, root)

    if args.mode == "sine":
        frequency = args.cycles / args.samples / FRAME
        amplitude = VR * 10 ** (-1 / 20)
        waves, codes, window = convert(bench, code, point.vctrl, args.samples,
                                       lambda first: input_sine(amplitude, frequency, frame_start(first) - 2 * TICK),
                                       "sine")
        print(f"sndr_db = {sndr_db(codes, args.cycles):.3f}")
        print(f"power_mw = {power_mw(waves, window, conditions.vdd):.4f}")
        print(f"input_mhz = {frequency / 1e6:.4f}")
        print("codes: " + " ".join(map(str, codes)), file=sys.stderr)
    else:
        levels = np.linspace(-0.94, 0.94, 16) * VR + 0.37 * LSB
        _, codes, _ = convert(bench, code, point.vctrl, levels.size, lambda first: input_steps(levels, first), "dc")
        print(f"max_error_lsb = {max_error_lsb(levels / LSB, codes):.3f}")
        print("codes: " + " ".join(map(str, codes)), file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"vctrl_settled = {point.vctrl:.5f}")
    print(f"cpu_s_per_frame = {bench.ledger.per_frame:.2f}")
    print(f"frames = {bench.ledger.frames}")
    print(f"warmup_drift_mv = {max(bench.drifts) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
