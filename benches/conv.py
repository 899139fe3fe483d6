#!/usr/bin/env python3
"""conv_sine and conv_dc: the transistor converter, trimmed and settled by its
own servo, converting a sine or 16 DC levels."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError, servo  # noqa: E402
from adctools.calibration import (DRIFT_FRAMES, SHORT_WARMUP, WARMUP, Servo, cpu_minutes, predict)  # noqa: E402
from adctools.converter import (FRAME, LSB, MODES, TICK, VR, Conditions, Stimulus, frame_means,  # noqa: E402
                                frame_start, input_sine, input_steps)
from adctools.linearity import max_error_lsb  # noqa: E402
from adctools.spectrum import sndr_db  # noqa: E402
from adctools.wave import codes as read_codes  # noqa: E402

SUPPLIES = (("i(vsup)", "vdd"), ("i(vrp)", 1.3), ("i(vrn)", 0.5), ("i(vcms)", 0.9))
CODE_VECTORS = ("v(valid)",) + tuple(f"v(code{bit})" for bit in range(10))


def settled(bench):
    """Trim at 27 C and 1.8 V, the predicted point here, and one pair of side runs of two pairs each."""
    prediction = predict(bench)
    sides = bench.sides(prediction.code, prediction.vctrl, pairs=2, converting=0)
    return prediction, servo.settling_point([side for side, _, _ in sides])


def convert(bench, code, vctrl, levels, lines, name):
    """Conversions of consecutive frames after a warm-up, on the whole converter; the code
    of frame k leaves in frame k + 1. With the servo's runs on the comparators' load, the
    conversion warms up from its own operating point, since their state has no comparators."""
    if bench.comparators == "transistors":
        state, first = bench.warm(code, vctrl).state, SHORT_WARMUP
    else:
        state, first = None, WARMUP
    save = CODE_VECTORS + tuple(current for current, _ in SUPPLIES) + tuple(name for mode in MODES for name in mode)
    stimulus = Stimulus(frames=first + levels + 2, trim=code, vctrl=vctrl, input_lines=lines(first), state=state,
                        save=save)
    waves = bench.together([(stimulus, name)])[0]
    drift = None
    if state is None:
        fitted = range(first - DRIFT_FRAMES, first)
        drift = servo.worst_drift(list(fitted), [frame_means(waves, *mode, fitted) for mode in MODES])
    times, found = read_codes(waves, bench.conditions.vdd)
    wanted = [frame_start(first + index + 1) + 2.5 * TICK for index in range(levels)]
    picked = []
    for when in wanted:
        near = np.nonzero(np.abs(times - when) < 2.5e-9)[0]
        if near.size != 1:
            raise MeasurementError(f"no single valid strobe near {when * 1e9:.1f} ns")
        picked.append(found[near[0]])
    return waves, np.array(picked), (frame_start(first), frame_start(first + levels)), drift


# the logic runs as RTL here; its share is the budget's 0.2 mA at 1.8 V until the flow reports it
LOGIC_MW_ESTIMATE = 0.36


def pin_powers_mw(waves, window, vdd):
    """Mean power that each pin's source delivers into the macro over the window, in mW.

    ngspice's source current is positive into the source's + terminal, so a source that
    feeds the macro reads a negative current and delivers -V I. vrefn sinks the string's
    current and reads a negative power.
    """
    inside = (waves.time >= window[0]) & (waves.time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the power window holds fewer than two time points")
    powers = {}
    for current, volts in SUPPLIES:
        level = vdd if volts == "vdd" else volts
        charge = np.trapezoid(waves[current][inside], waves.time[inside])
        powers[current] = -level * charge / (window[1] - window[0]) * 1e3
    return powers


def power_mw(powers):
    """Power drawn from the supplies: every source that feeds the macro, none that it feeds."""
    return sum(max(power, 0.0) for power in powers.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sine", "dc"])
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--cycles", type=int, default=3)
    args = parser.parse_args()
    conditions = Conditions.from_environment()
    bench = Servo(conditions, Path.cwd())
    prediction, point = settled(bench)
    code = prediction.code

    if args.mode == "sine":
        frequency = args.cycles / args.samples / FRAME
        amplitude = VR * 10 ** (-1 / 20)
        waves, codes, window, drift = convert(
            bench, code, point.vctrl, args.samples,
            lambda first: input_sine(amplitude, frequency, frame_start(first) - 2 * TICK), "sine")
        print(f"sndr_db = {sndr_db(codes, args.cycles):.3f}")
        powers = pin_powers_mw(waves, window, conditions.vdd)
        for current, power in powers.items():
            print(f"power_{current[2:-1]}_mw = {power:.4f}")
        print(f"power_analog_mw = {power_mw(powers):.4f}")
        print(f"power_logic_estimate_mw = {LOGIC_MW_ESTIMATE:.2f}")
        print(f"power_mw = {power_mw(powers) + LOGIC_MW_ESTIMATE:.4f}")
        print(f"input_mhz = {frequency / 1e6:.4f}")
    else:
        levels = np.linspace(-0.94, 0.94, 16) * VR + 0.37 * LSB
        _, codes, _, drift = convert(bench, code, point.vctrl, levels.size, lambda first: input_steps(levels, first), "dc")
        print(f"max_error_lsb = {max_error_lsb(levels / LSB, codes):.3f}")
    print("codes: " + " ".join(map(str, codes)), file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"vctrl_predicted = {prediction.vctrl:.5f}")
    print(f"vctrl_settled = {point.vctrl:.5f}")
    print(f"loop_factor = {point.loop_factor:.4f}")
    print(f"warmup_drift_mv = {bench.warmups['here'].drift.per_frame * 1e3:.4f}")
    if drift is not None:
        print(f"conversion_warmup_drift_mv = {drift.per_frame * 1e3:.4f}")
    print(f"frames = {bench.ledger.frames}")
    print(f"cpu_s_per_frame = {bench.ledger.per_frame():.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
