import math
import re

import pytest

from adctools.converter import FRAME, TICK, frame_start, input_sine


def source_value(lines, time):
    """vinp - vinn of the two SIN sources at a time, as ngspice defines SIN with a phase in degrees."""
    values = []
    for side in ("vinp", "vinn"):
        words = re.search(rf"^{side} \S+ 0 sin\(([^)]*)\)", lines, re.M)[1].split()
        offset, amplitude, frequency, delay, damping, phase = map(float, words)
        assert damping == 0
        if time < delay:
            values.append(offset + amplitude * math.sin(math.radians(phase)))
        else:
            values.append(offset + amplitude * math.sin(2 * math.pi * frequency * (time - delay) + math.radians(phase)))
    return values[0] - values[1]


@pytest.mark.parametrize("start", [16, 11])
def test_a_later_chunk_continues_the_sine(start):
    amplitude, frequency, first = 0.7, 3 / 32 / FRAME, 2
    whole = input_sine(amplitude, frequency, frame_start(first) - 2 * TICK)
    chunk = input_sine(amplitude, frequency, frame_start(first) - 2 * TICK, 360.0 * frequency * start * FRAME)
    for index in range(5):
        instant = 8 * TICK + 0.3e-9
        expected = source_value(whole, frame_start(first + start + index) + instant)
        assert source_value(chunk, frame_start(first + index) + instant) == pytest.approx(expected, abs=1e-9)


def test_no_phase_is_the_plain_sine():
    lines = input_sine(0.5, 1e6, 10e-9)
    assert source_value(lines, 10e-9 + 0.25e-6) == pytest.approx(0.5)
