"""Batch ngspice runs of the command benches."""

import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError

FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def errors(log):
    """Lines of an ngspice log that make the run worthless."""
    return [line.strip() for line in log.splitlines() if FATAL.search(line)]


def run(deck, folder, name, minutes=60):
    """Write the deck into folder/name.sp, run it and return the log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran past {minutes} minutes on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if found or done.returncode != 0:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {path}: {reason}")
    return log


def values(log):
    """The figures that a run printed as 'name = number'."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}
