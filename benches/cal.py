#!/usr/bin/env python3
"""cal: the gain servo on the transistor converter. Trim at 27 C and 1.8 V,
settling point at this corner, final closed-loop run, and the 100 us hold."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.calibration import Servo, trimmed, vctrl_position  # noqa: E402
from adctools.converter import Conditions, frame_start  # noqa: E402

ACCEPT_PCT = 0.05
HOLD_FRAMES = 1000      # conversions in a 100 us hold at 10 MS/s


def main():
    conditions = Conditions.from_environment()
    bench = Servo(conditions, Path.cwd())

    # trim at room, settling point here
    code, trim_gains, here, point = trimmed(bench)
    final = bench.final(code, point.vctrl)
    slope = here.slope(point.vctrl)
    remaining = point.remaining_gain_pct(final["remaining"], slope, final["gain"])

    # hold: stopped clock, or the drift of converting frames over as many, whichever is larger
    droop = bench.hold(code, point.vctrl)
    converting = final["per_frame"] * HOLD_FRAMES
    shift = converting if abs(converting) > abs(droop) else droop

    print(f"gain = {final['gain']:.5f}")
    print(f"gain_held = {final['gain'] + slope * shift:.5f}")
    print(f"vctrl_pos = {vctrl_position(point.vctrl, here.low, here.high):.4f}")
    print(f"loop_factor = {point.loop_factor:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_check_gain = {trim_gains['check']:.5f}")
    print(f"vctrl_settled = {point.vctrl:.5f}")
    print(f"range_low = {here.low:.4f}")
    print(f"range_high = {here.high:.4f}")
    print(f"dgain_dvctrl = {slope:.4f}")
    print(f"remaining_pct = {remaining:.4f}")
    print(f"hold_droop_mv = {droop * 1e3:.4f}")
    print(f"converting_uv_per_frame = {final['per_frame'] * 1e6:.4f}")
    print(f"warmup_ns = {frame_start(max(bench.warmups)) * 1e9:.1f}")
    print(f"warmup_drift_mv = {max(bench.drifts) * 1e3:.4f}")
    print(f"servo_runs = {len(point.steps)}")
    print(f"cpu_s_per_frame = {bench.ledger.per_frame:.2f}")
    print(f"frames = {bench.ledger.frames}")
    if remaining > ACCEPT_PCT:
        raise MeasurementError(f"the settling point is not accepted: the remaining change per update is worth "
                               f"{remaining:.3f}% of gain, over {ACCEPT_PCT}%")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
