"""Convergence study of the servo's transients and the comparator stand-in check.

Every setting runs the same pairs from one warm-up state near the settling
point, and each pair's gain is moved to one fixed vctrl with dG/dvctrl from
the DC sweep, so that the settings differ only in their numerics.
"""

import dataclasses
import math
import re
import sys

import numpy as np

from . import MeasurementError
from .calibration import NUMERICS, TARGET, Servo, cpu_minutes, held_levels, servo_range
from .converter import Numerics, residue_gains, update_windows

STUDY_CODE = 8
STUDY_PAIRS = 4
REFERENCE = Numerics(reltol=1e-5, chgtol=1e-14)
SETTINGS = (
    ("reltol 1e-3", Numerics(reltol=1e-3, chgtol=1e-14)),
    ("reltol 1e-4", Numerics(reltol=1e-4, chgtol=1e-14)),
    ("chgtol 1e-15", Numerics(reltol=1e-3, chgtol=1e-15)),
    ("chgtol 1e-13", Numerics(reltol=1e-3, chgtol=1e-13)),
)


@dataclasses.dataclass
class Reading:
    name: str
    gains: np.ndarray
    cpu_per_frame: float

    @property
    def mean(self):
        return float(np.mean(self.gains))

    @property
    def spread_pct(self):
        return float(np.std(self.gains, ddof=1) / self.mean * 100)


def fixed_gains(waves, start, vctrl, sweep, first=0):
    """Each pair's gain from the first-th on, moved to one vctrl with the DC slope, from the level held through it."""
    pairs = residue_gains(waves)
    levels = held_levels(start, update_windows(waves), pairs)
    return np.array([pair.gain + sweep.slope(level) * (vctrl - level) for level, pair in zip(levels, pairs)][first:])


def anchor(bench):
    """A vctrl near this corner's settling point at the study's code: the DC estimate,
    moved by the gain error of two pairs there."""
    sweep = servo_range(bench, trim=STUDY_CODE)
    estimate = sweep.estimate
    warm = bench.warm(STUDY_CODE, estimate)
    waves = bench.together([(bench.closed(STUDY_CODE, estimate, 2, state=warm.state), "anchor")])[0]
    pairs = residue_gains(waves)
    levels = held_levels(estimate, update_windows(waves), pairs)
    point = float(np.mean([level + (TARGET - pair.gain) / sweep.slope(level) for level, pair in zip(levels, pairs)]))
    return point, sweep, warm


def read(bench, runs, vctrl, sweep, first=0):
    """Run the named settings two at a time and read their fixed-vctrl gains."""
    waves = bench.together([(stimulus, re.sub(r"\W+", "_", name)) for name, stimulus in runs])
    return [Reading(name, fixed_gains(run, stimulus.vctrl, vctrl, sweep, first), job.cpu_seconds / stimulus.frames)
            for (name, stimulus), run, job in zip(runs, waves, bench.last_jobs)]


def tolerances(bench):
    vctrl, sweep, warm = anchor(bench)
    runs = [("reltol 1e-5 (reference)", REFERENCE)] + list(SETTINGS)
    stimuli = []
    for name, numerics in runs:
        stimuli.append((name, bench.closed(STUDY_CODE, vctrl, STUDY_PAIRS, state=warm.state, numerics=numerics)))
    readings = read(bench, stimuli, vctrl, sweep)
    report(bench, readings, vctrl)


def comparators(bench):
    """Fixed-vctrl gain with the comparators' measured load against the transistors, at the
    chosen tolerances, each from its own warm-up state at the same vctrl."""
    vctrl, sweep, warm = anchor(bench)
    transistors = Servo(bench.conditions, bench.root, numerics=bench.numerics, comparators="transistors")
    transistors.runs = bench.runs
    state = transistors.warm(STUDY_CODE, vctrl).state
    bench.runs = transistors.runs
    stimuli = [("load", bench.closed(STUDY_CODE, vctrl, STUDY_PAIRS, state=warm.state, numerics=bench.numerics)),
               ("transistors", transistors.closed(STUDY_CODE, vctrl, STUDY_PAIRS, state=state,
                                                  numerics=bench.numerics))]
    # the side runs leave out each run's first pair, which follows frames with cal low
    readings = read(bench, stimuli, vctrl, sweep, first=1)
    report(bench, readings, vctrl)
    load, transistor = readings
    difference = (load.mean - transistor.mean) / transistor.mean * 100
    error = math.hypot(*(np.std(reading.gains, ddof=1) / math.sqrt(reading.gains.size) for reading in readings))
    print(f"load_minus_transistors_pct = {difference:.4f}")
    print(f"load_minus_transistors_se_pct = {error / transistor.mean * 100:.4f}")
    print(f"transistors_warmup_cpu_s_per_frame = {transistors.ledger.per_frame():.2f}")


def report(bench, readings, vctrl):
    reference = readings[0]
    print(f"study_vctrl = {vctrl:.5f}")
    for index, reading in enumerate(readings):
        key = f"s{index}"
        print(f"# {key}: {reading.name}", file=sys.stderr)
        print(f"{key}_gain = {reading.mean:.5f}")
        print(f"{key}_bias_pct = {(reading.mean - reference.mean) / reference.mean * 100:.4f}")
        print(f"{key}_spread_pct = {reading.spread_pct:.4f}")
        print(f"{key}_cpu_s_per_frame = {reading.cpu_per_frame:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


STUDIES = {"tolerances": tolerances, "comparators": comparators}


def main(conditions, root, which):
    if which not in STUDIES:
        raise MeasurementError(f"SERVO_STUDY is one of {', '.join(STUDIES)}, not {which!r}")
    STUDIES[which](Servo(conditions, root, numerics=NUMERICS))
