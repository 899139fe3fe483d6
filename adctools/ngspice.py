"""Batch ngspice runs of the command benches."""

import dataclasses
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


@dataclasses.dataclass
class Job:
    """One ngspice process, started and not yet waited for."""

    process: subprocess.Popen
    folder: Path
    name: str
    cpu_seconds: float = 0.0

    def finish(self):
        """Wait for the run; return its log."""
        _, status, usage = os.wait4(self.process.pid, 0)
        return self.reaped(status, usage)

    def reaped(self, status, usage):
        """The log of a run that has ended. The CPU time is the child's own, from the kernel."""
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        log = (self.folder / f"{self.name}.log").read_text(errors="replace")
        found = errors(log)
        if found or self.process.returncode != 0:
            reason = found[0] if found else f"exit code {self.process.returncode}"
            raise MeasurementError(f"ngspice failed on {self.folder / self.name}.sp: {reason}")
        self.log = log
        return log


def pool(starts, slots=2):
    """Start runs from a list of callables, at most slots at a time, as each one ends;
    return the finished jobs in the order of the list."""
    waiting, running, done = list(enumerate(starts)), {}, {}
    while waiting or running:
        while waiting and len(running) < slots:
            index, begin = waiting.pop(0)
            job = begin()
            running[job.process.pid] = (index, job)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, job = running.pop(pid)
        job.reaped(status, usage)
        done[index] = job
    return [done[index] for index in range(len(starts))]


def start(deck, folder, name):
    """Write the deck into folder/name.sp and start ngspice on it. The deck itself holds ngspice to one
    thread (set num_threads=1): ngspice takes two by default and does not read OMP_NUM_THREADS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    return Job(process, folder, name)


def run(deck, folder, name):
    """Run one deck to its end and return the job, with its log in job.log."""
    job = start(deck, folder, name)
    job.finish()
    return job


def values(log):
    """The figures that a run printed as 'name = number'."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}
