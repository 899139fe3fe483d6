"""Waveforms written by ngspice's wrdata, and what the benches read from them."""

from pathlib import Path

import numpy as np

from . import MeasurementError


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise MeasurementError(f"no waveform file {path}")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise MeasurementError(f"{path} holds no waveform")
        self.names = [name.lower() for name in lines[0].split()]
        try:
            table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
        except ValueError:
            raise MeasurementError(f"{path} holds a line that is not numbers") from None
        if table.ndim != 2 or table.shape[1] != len(self.names):
            raise MeasurementError(f"{path}: {len(self.names)} names but rows of another width")
        self.columns = dict(zip(self.names, table.T))
        self.time = self.columns[self.names[0]]
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{path}: time runs backwards")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"no vector {name} among {', '.join(self.names[1:])}")
        return self.columns[key]

    def at(self, name, times):
        """Values of a vector at the given times, interpolated."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise MeasurementError(f"a time asked of {name} lies outside the run")
        return np.interp(times, self.time, self[name])

    def crossings(self, name, level, rising=True):
        """Times at which a vector crosses level in one direction."""
        values = self[name] - level
        if rising:
            where = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            where = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        start, end = values[where], values[where + 1]
        return self.time[where] + (self.time[where + 1] - self.time[where]) * start / (start - end)


def codes(waves, high, bits=10, prefix="v(code", strobe="v(valid)"):
    """Output codes read in the middle of each valid strobe, with their times."""
    rises = waves.crossings(strobe, high / 2, rising=True)
    falls = waves.crossings(strobe, high / 2, rising=False)
    middles = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            middles.append((rise + after[0]) / 2)
    middles = np.array(middles)
    found = np.zeros(middles.size, dtype=int)
    for bit in range(bits):
        levels = waves.at(f"{prefix}{bit})", middles)
        found += (levels > high / 2).astype(int) << bit
    return middles, found
