import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "benches/startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

NAMES = ["time", "v(vdd)", "v(vcmo)", "v(vop)", "v(von)", "v(rop)", "v(ron)", "i(vsup)", "i(vmota)", "i(vmres)",
         "i(vmerr)"]


def write(folder, settle=400e-9, bias=20e-6, ota_cm=0.8, moving=False):
    """A start-up record: every level reaches its final value at settle after the ramp."""
    time = np.arange(0, 2.4e-6, 0.5e-9)
    after = np.clip((time - startup.RAMP_END) / settle, 0, 1)
    columns = {
        "time": time, "v(vdd)": 1.8 * np.clip(time / startup.RAMP_END, 0, 1), "v(vcmo)": 0.8 * np.ones_like(time),
        "v(vop)": ota_cm * after, "v(von)": ota_cm * after, "v(rop)": 0.9 * after, "v(ron)": 0.9 * after,
        "i(vsup)": -3e-3 * after, "i(vmota)": bias * after, "i(vmres)": bias * after, "i(vmerr)": bias * after,
    }
    if moving:
        columns["v(vop)"] = columns["v(vop)"] + 0.2 * time / time[-1]
    path = folder / "startup.txt"
    rows = np.column_stack([columns[name] for name in NAMES])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/startup.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_settled_at_the_right_levels(tmp_path):
    write(tmp_path, settle=400e-9)
    found = figures(run(tmp_path).stdout)
    assert found["levels_out"] == 0
    assert found["final_bias_ota_ua"] == pytest.approx(20, abs=0.01)
    assert found["settle_ns"] == pytest.approx(400, abs=10)


def test_dead_bias_is_out_of_band(tmp_path):
    write(tmp_path, bias=0.02e-6, ota_cm=0.23)
    found = figures(run(tmp_path).stdout)
    assert found["levels_out"] == 4


def test_still_moving_reads_the_whole_run(tmp_path):
    write(tmp_path, moving=True)
    result = run(tmp_path)
    assert figures(result.stdout)["settle_ns"] == pytest.approx(2200, abs=5)
    assert "still moves" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
