#!/usr/bin/env python3
"""cal: the gain servo on the transistor converter. Trim at 27 C and 1.8 V,
settling point at this corner from two side runs, and the 100 us hold."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError, servo, study  # noqa: E402
from adctools.calibration import (ACCEPT_PCT, COMPARATORS, CONVERTING, DRIFT_LIMIT, HOLD_CONVERSIONS,  # noqa: E402
                                  Servo, cpu_minutes, hold_fit, predict, vctrl_position)
from adctools.converter import Conditions, step_error_pct  # noqa: E402

HOLD_TEMP = 85.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--comparators", choices=("load", "transistors"), default=COMPARATORS,
                        help="the comparators of the servo's runs: their measured load, or the transistors")
    options = parser.parse_args()
    conditions = Conditions.from_environment()
    if os.environ.get("SERVO_STUDY"):
        study.main(conditions, Path.cwd(), os.environ["SERVO_STUDY"])
        return
    bench = Servo(conditions, Path.cwd(), comparators=options.comparators)

    # the hold is read hot only, where leakage is worst and its row applies
    hold = conditions.temp > HOLD_TEMP - 1

    # trim at room, then the settling point here from two side runs (made again once about
    # their zero where it falls outside them); the trim keeps the
    # comparators' load, since a code is all it gives
    trimmer = bench if options.comparators == "load" else Servo(conditions, Path.cwd(), comparators="load")
    prediction = predict(trimmer)
    bench.runs, bench.spans, bench.ledger = trimmer.runs, trimmer.spans, trimmer.ledger
    code, here = prediction.code, prediction.here
    sides, point = bench.settle(code, prediction.vctrl, converting=CONVERTING if hold else 0, shape=here.at)
    spread_pct = point.se_pct(point.gain_slope, point.gain)

    # hold: converting frames after the pairs against the stopped clock
    if hold:
        rate = hold_fit(sides[1][2])
        droop = bench.droop(code, point.vctrl)
        shift = servo.larger_shift(rate.per_frame * HOLD_CONVERSIONS, droop)
    warmup = bench.warmups["here"]

    print(f"gain = {point.gain:.5f}")
    if hold:
        print(f"gain_held = {point.gain + point.gain_slope * shift:.5f}")
    print(f"vctrl_pos = {vctrl_position(point.vctrl, here.low, here.high):.4f}")
    print(f"loop_factor = {point.loop_factor:.4f}")
    print(f"loop_factor_se = {point.loop_factor_se:.4f}")
    print(f"vstar_se_pct = {spread_pct:.4f}")
    print(f"gain_se_pct = {point.gain_se / point.gain * 100:.4f}")
    print(f"trim_code = {code}")
    print(f"vctrl_predicted = {prediction.vctrl:.5f}")
    if bench.restarted is not None:
        print(f"vctrl_restarted = {bench.restarted:.5f}")
    print(f"vctrl_settled = {point.vctrl:.5f}")
    print(f"range_low = {here.low:.4f}")
    print(f"range_high = {here.high:.4f}")
    print(f"erramp_top = {here.output_top:.4f}")
    print(f"erramp_gain_top = {here.gain_span[1]:.4f}")
    print(f"dgain_dvctrl = {point.gain_slope:.4f}")
    print(f"dgain_dvctrl_dc = {here.slope(point.vctrl):.4f}")
    if hold:
        print(f"converting_uv_per_frame = {rate.per_frame * 1e6:.4f}")
        print(f"converting_uv_per_frame_se = {rate.se * 1e6:.4f}")
        print(f"hold_droop_mv = {droop * 1e3:.4f}")
    pairs = [pair for _, found, _ in sides for pair in found]
    print(f"step_plus_mv = {np.mean([pair.steps[0] for pair in pairs]) * 1e3:.4f}")
    print(f"step_minus_mv = {np.mean([pair.steps[1] for pair in pairs]) * 1e3:.4f}")
    print(f"tap18_tap14_mv = {np.mean([pair.taps[0] for pair in pairs if pair.taps]) * 1e3:.4f}")
    print(f"step_error_pct = {step_error_pct(pairs):.4f}")
    print(f"warmup_frames = {warmup.frames}")
    print(f"warmup_drift_mv = {warmup.drift.per_frame * 1e3:.4f}")
    print(f"warmup_drift_se_mv = {warmup.drift.se * 1e3:.4f}")
    print(f"updates = {len(point.updates)}")
    print(f"frames = {bench.ledger.frames}")
    print(f"cpu_s_per_frame = {bench.ledger.per_frame():.2f}")
    print(f"cpu_s_per_side_frame = {bench.ledger.per_frame(bench.numerics):.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if not warmup.met:
        print(f"cal: the common modes still drift {warmup.drift.per_frame * 1e3:.3f} mV a frame after "
              f"{warmup.frames} warm-up frames, over {DRIFT_LIMIT * 1e3:.1f} mV", file=sys.stderr)
    if not spread_pct < ACCEPT_PCT:
        raise MeasurementError(f"the settling point is not accepted: its standard error is {spread_pct:.4f}% of gain, "
                               f"not below {ACCEPT_PCT}%")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
