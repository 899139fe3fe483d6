#!/usr/bin/env python3
"""conv_sine and conv_dc: the transistor converter, trimmed and settled by its
own servo, converting a sine or 16 DC levels."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools import MeasurementError  # noqa: E402
from adctools.calibration import SHORT_WARMUP, Servo, cpu_minutes, predict  # noqa: E402
from adctools.converter import (FRAME, LSB, TICK, VR, Conditions, Stimulus, frame_start, input_sine,  # noqa: E402
                                input_steps)
from adctools.linearity import max_error_lsb  # noqa: E402
from adctools.spectrum import sndr_db  # noqa: E402
from adctools.wave import codes as read_codes  # noqa: E402

SUPPLIES = (("i(vsup)", "vdd"), ("i(vrp)", 1.3), ("i(vrn)", 0.5), ("i(vcms)", 0.9))
CODE_VECTORS = ("v(valid)",) + tuple(f"v(code{bit})" for bit in range(10))


def settled(bench):
    """Trim at 27 C and 1.8 V, the predicted point here, and a pair of side runs of two pairs each
    (made again once about their zero where it falls outside them)."""
    prediction = predict(bench)
    _, point = bench.settle(prediction.code, prediction.vctrl, pairs=2, converting=0)
    return prediction, point


def convert(bench, code, vctrl, chunks, name):
    """Conversions on the whole converter from the servo's warm-up state, in chunks of
    consecutive frames run side by side; chunk k is (count, lines), where lines(first) gives
    the input with its first conversion in frame first. The code of frame k leaves in
    frame k + 1. With the servo's runs on the comparators' load the state has no comparator
    nodes, and the comparators start from the operating point: they reset at every decision,
    so the short lead-in before the first conversion covers them."""
    state, first = bench.warm(code, vctrl).state, SHORT_WARMUP
    save = CODE_VECTORS + tuple(current for current, _ in SUPPLIES)
    runs = [(Stimulus(frames=first + count + 2, trim=code, vctrl=vctrl, input_lines=lines(first), state=state,
                      save=save), f"{name}{index + 1}") for index, (count, lines) in enumerate(chunks)]
    found = bench.together(runs)
    picked = []
    for waves, (count, _) in zip(found, chunks):
        times, codes = read_codes(waves, bench.conditions.vdd)
        for index in range(count):
            when = frame_start(first + index + 1) + 2.5 * TICK
            near = np.nonzero(np.abs(times - when) < 2.5e-9)[0]
            if near.size != 1:
                raise MeasurementError(f"no single valid strobe near {when * 1e9:.1f} ns")
            picked.append(codes[near[0]])
    return found[0], np.array(picked), (frame_start(first), frame_start(first + chunks[0][0]))


def halves(count):
    return [count // 2, count - count // 2]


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

        def sine(start):
            phase = 360.0 * frequency * start * FRAME
            return lambda first: input_sine(amplitude, frequency, frame_start(first) - 2 * TICK, phase)

        sizes = halves(args.samples)
        waves, codes, window = convert(bench, code, point.vctrl, [(sizes[0], sine(0)), (sizes[1], sine(sizes[0]))],
                                       "sine")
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
        split = halves(levels.size)[0]
        parts = [levels[:split], levels[split:]]
        _, codes, _ = convert(bench, code, point.vctrl,
                              [(part.size, lambda first, part=part: input_steps(part, first)) for part in parts], "dc")
        print(f"max_error_lsb = {max_error_lsb(levels / LSB, codes):.3f}")
    print("codes: " + " ".join(map(str, codes)), file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"vctrl_predicted = {prediction.vctrl:.5f}")
    if bench.restarted is not None:
        print(f"vctrl_restarted = {bench.restarted:.5f}")
    print(f"vctrl_settled = {point.vctrl:.5f}")
    print(f"loop_factor = {point.loop_factor:.4f}")
    print(f"warmup_drift_mv = {bench.warmups['here'].drift.per_frame * 1e3:.4f}")
    print(f"frames = {bench.ledger.frames}")
    print(f"cpu_s_per_frame = {bench.ledger.per_frame():.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
