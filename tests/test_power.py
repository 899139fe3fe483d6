import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from adctools import MeasurementError
from adctools.wave import Waves

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("conv", ROOT / "benches/conv.py")
conv = importlib.util.module_from_spec(SPEC)
sys.modules["conv"] = conv
SPEC.loader.exec_module(conv)


def record(folder, currents):
    time = np.linspace(0, 200e-9, 401)
    names = ["time"] + list(currents)
    rows = np.column_stack([time] + [np.full_like(time, value) for value in currents.values()])
    path = folder / "waves.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return Waves(path)


def test_sources_that_feed_the_macro_are_counted(tmp_path):
    # vdd feeds 1 mA, vrefp 0.25 mA into the string, vrefn takes it back
    waves = record(tmp_path, {"i(vsup)": -1e-3, "i(vrp)": -0.25e-3, "i(vrn)": 0.25e-3, "i(vcms)": 0.0})
    powers = conv.pin_powers_mw(waves, (50e-9, 150e-9), 1.8)
    assert powers["i(vsup)"] == pytest.approx(1.8)
    assert powers["i(vrp)"] == pytest.approx(0.325)
    assert powers["i(vrn)"] == pytest.approx(-0.125)
    assert conv.power_mw(powers) == pytest.approx(2.125)


def test_supply_level_follows_vdd(tmp_path):
    waves = record(tmp_path, {"i(vsup)": -2e-3, "i(vrp)": 0.0, "i(vrn)": 0.0, "i(vcms)": 0.0})
    assert conv.power_mw(conv.pin_powers_mw(waves, (0, 200e-9), 1.71)) == pytest.approx(3.42)


def test_empty_window_fails(tmp_path):
    waves = record(tmp_path, {"i(vsup)": -1e-3, "i(vrp)": 0.0, "i(vrn)": 0.0, "i(vcms)": 0.0})
    with pytest.raises(MeasurementError):
        conv.pin_powers_mw(waves, (300e-9, 400e-9), 1.8)


def test_missing_supply_fails(tmp_path):
    waves = record(tmp_path, {"i(vsup)": -1e-3, "i(vrp)": 0.0, "i(vcms)": 0.0})
    with pytest.raises(MeasurementError):
        conv.pin_powers_mw(waves, (0, 200e-9), 1.8)
