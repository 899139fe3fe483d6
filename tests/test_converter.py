import re
from pathlib import Path

import numpy as np
import pytest

from adctools import MeasurementError
from adctools.calibration import hold_fit
from adctools.converter import (FRAME, TICK, VCM, Pair, cal_source, frame_means, frame_start, input_steps,
                                residue_gains, servo_node, servo_start, step_error_pct)
from adctools.wave import Waves

CASES = Path(__file__).parent / "cases"


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_each_frame_samples_its_own_level():
    levels = [0.0123, -0.3456, 0.5432, -0.7001]
    text = input_steps(levels, first_frame=2)
    lines = text.splitlines()
    times_p, values_p = pwl_points(lines[0])
    times_n, values_n = pwl_points(lines[2])
    assert np.all(np.diff(times_p) > 0)
    for index, level in enumerate(levels):
        # bank A samples when az opens at R(8)
        when = frame_start(2 + index) + 8 * TICK
        positive = np.interp(when, times_p, values_p)
        negative = np.interp(when, times_n, values_n)
        assert positive - negative == pytest.approx(level, abs=1e-6)
        assert (positive + negative) / 2 == pytest.approx(VCM, abs=1e-6)


def test_cal_high_over_its_frames_only():
    line = cal_source([3, 4], 1.8)
    times, values = pwl_points(line)
    for frame, wanted in [(1, 0), (2, 0), (3, 1.8), (4, 1.8), (5, 0)]:
        # the logic takes cal at the end of the frame before
        assert np.interp(frame_start(frame) - TICK, times, values) == pytest.approx(wanted)


class TraceWaves:
    """Vectors given as functions of time, read as the benches read waveform files."""

    def __init__(self, **vectors):
        self.vectors = {f"v({name.replace('__', '.')})": function for name, function in vectors.items()}
        self.names = ["time"] + list(self.vectors)

    def at(self, name, times):
        return np.array([self.vectors[name](when) for when in np.atleast_1d(times)])


def held_vctrl(rate, coupling=0.11, seed=4):
    """vctrl with a slow change a frame, coupling to a wandering source common mode,
    steps at the phase edges that differ from frame to frame and return at the next
    frame's start, and a 5 mV offset in the first converting frame (10)."""
    generator = np.random.default_rng(seed)
    steps = generator.normal(0, 3e-3, size=(40, 3))
    modes = 0.35 + generator.normal(0, 2e-3, size=40)

    def source(when):
        return modes[int((when - frame_start(0)) // FRAME)]

    def vctrl(when):
        frame = int((when - frame_start(0)) // FRAME)
        tick = (when - frame_start(frame)) / TICK
        level = 1.109 + rate * frame + coupling * source(when)
        level += 4.9e-3 if tick >= 0.5 else 0.0
        for edge, step in zip((9.0, 16.0, 16.5), steps[frame]):
            level += step if tick >= edge else 0.0
        return level + (5e-3 if frame == 10 else 0.0)

    return vctrl, source


@pytest.mark.parametrize("rate", [0.1e-6, -0.04e-6, 0.0])
def test_hold_fit_reads_away_from_edges(rate):
    vctrl, source = held_vctrl(rate)
    waves = TraceWaves(xadc__vctrl=vctrl, xadc__xcore__xresamp__sp=source, xadc__xcore__xresamp__sn=source)
    found = hold_fit(waves, pairs=4, converting=8)
    assert found.count == 7
    assert found.per_frame == pytest.approx(rate, abs=1e-12)


def test_hold_fit_needs_six_frames():
    vctrl, source = held_vctrl(0.0)
    waves = TraceWaves(xadc__vctrl=vctrl, xadc__xcore__xresamp__sp=source, xadc__xcore__xresamp__sn=source)
    with pytest.raises(MeasurementError):
        hold_fit(waves, pairs=4, converting=6)


def test_frame_means_of_a_common_mode():
    waves = Waves(CASES / "common_mode.txt")
    means = frame_means(waves, "v(xadc.vop)", "v(xadc.von)", [0, 1, 2])
    # the sides ramp apart within each frame while their common mode rises 0.1 mV a frame
    assert means == pytest.approx(0.8 + 1e-4 * (np.arange(3) + 0.5), abs=1e-9)


def test_frame_outside_the_run_fails():
    waves = Waves(CASES / "common_mode.txt")
    with pytest.raises(MeasurementError, match="outside the run"):
        frame_means(waves, "v(xadc.vop)", "v(xadc.von)", [5])


@pytest.mark.parametrize("name, message", [("garbled_waves.txt", "not numbers"), ("no_such_file.txt", "no waveform file"),
                                           ("short_row.txt", "rows of another width")])
def test_bad_waveform_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        Waves(CASES / name)


def test_step_error_against_the_taps():
    exact = Pair(8.0, (0.4, -0.4), (0.1, -0.1), 1.1, (0.1, 0.1))
    short = Pair(8.0, (0.4, -0.4), (0.099, -0.099), 1.1, (0.1, 0.1))
    assert step_error_pct([exact]) == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct([short]) == pytest.approx(-1.0, abs=1e-9)
    assert step_error_pct([exact, short]) == pytest.approx(-0.5, abs=1e-9)


def test_step_error_needs_the_taps():
    with pytest.raises(MeasurementError, match="tap18"):
        step_error_pct([Pair(8.0, (0.4, -0.4), (0.1, -0.1), 1.1)])


def calibration_pair(path, kick):
    """One calibration pair written as a waveform file: the DAC at +0.2 V, then -0.2 V, as az opens at R(8);
    residues of +-1.6 V (gain 8) that grow by the fraction kick as b_tie falls from 85% to 15% of the supply,
    after bank B's tie gates have opened, as the comparators' track-and-holds go to hold."""
    high, edge = 1.8, 0.1e-9
    time = np.arange(0.0, 2 * FRAME, 5e-12)
    phase = time % FRAME
    second = time >= FRAME
    tie = high * np.clip((15 * TICK + edge - phase) / edge, 0, 1)
    grown = np.clip((0.85 * high - tie) / (0.7 * high), 0, 1) * (phase >= 15 * TICK)
    residue = np.where(second, -1.6, 1.6) * (1 + kick * grown)
    step = np.where(second, -0.2, 0.2)
    columns = {"time": time, "v(xadc.c1)": high * (~second & (phase < 19.8 * TICK)),
               "v(xadc.c2)": high * (second & (phase < 19.8 * TICK)), "v(xadc.b_tie)": tie,
               "v(xadc.az)": high * (phase < 8 * TICK), "v(xadc.rop)": VCM + residue / 2,
               "v(xadc.ron)": VCM - residue / 2, "v(xadc.dacp)": VCM + step / 2, "v(xadc.dacn)": VCM - step / 2,
               "v(xadc.vctrl)": np.full(time.size, 1.1)}
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows))
    return Waves(path)


def test_residues_read_as_bank_b_samples_them(tmp_path):
    waves = calibration_pair(tmp_path / "pair.txt", kick=0.002)
    [pair] = residue_gains(waves)
    assert pair.gain == pytest.approx(8.0, abs=1e-9)
    assert pair.steps == pytest.approx((0.2, -0.2), abs=1e-9)
    # read at b_tie's mid-point, the same pair takes in part of the growth
    assert residue_gains(waves, tie_open=0.5)[0].gain > 8.005


def test_every_run_starts_the_servo_nodes():
    lines = servo_start(1.2345)
    assert ".ic v(xadc.vctrl)=1.234500" in lines
    assert ".ic v(xadc.xcore.xerr.gp)=1.234500" in lines
    assert ".ic v(xadc.xcore.eip)=0.900000" in lines
    assert ".ic v(xadc.xcore.xcal.t2n)=0.900000" in lines
    assert servo_node(".ic v(xadc.xcore.xcal.a1p) = 1.03")
    assert servo_node(".ic v(xadc.xcore.xerr.xr1.rb) = 1.1419")
    assert not servo_node(".ic v(xadc.xsha.xota.cmc) = 0.83")
