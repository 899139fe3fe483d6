#!/usr/bin/env python3
"""Datasheet plots from a run's files (needs matplotlib); writes doc/img/*.png.

    python3 tools/plots.py CONV_SINE_COMMAND_LOG RANGE_GAIN_TXT
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adctools.calibration import sweep_gain  # noqa: E402
from adctools.wave import Waves  # noqa: E402

OUT = Path(__file__).resolve().parents[1] / "doc" / "img"


def spectrum(log):
    codes = np.array([int(word) for word in re.search(r"codes: ([\d ]+)", log.read_text())[1].split()])
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full = (512 * len(codes) / 2) ** 2
    bins = np.arange(power.size)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.stem(bins[1:], 10 * np.log10(power[1:] / full + 1e-12), bottom=-100, basefmt=" ")
    axes.set_xlabel(f"bin (fs = 10 MS/s, {len(codes)} samples)")
    axes.set_ylabel("dBFS")
    axes.set_title("Sine converted by the transistor converter, tt")
    axes.set_ylim(-100, 5)
    figure.tight_layout()
    figure.savefig(OUT / "sine_spectrum.png", dpi=100)


def gain_curve(sweep):
    vctrl, gain = sweep_gain(Waves(sweep))
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(vctrl, gain)
    axes.axhline(8, color="grey", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("DC residue gain (V/V)")
    axes.set_title("Residue amplifier gain against vctrl, tt, trimmed")
    figure.tight_layout()
    figure.savefig(OUT / "gain_vctrl.png", dpi=100)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    spectrum(Path(sys.argv[1]))
    gain_curve(Path(sys.argv[2]))
