"""The gain servo on the transistor converter: warm-up, trim, settling point,
final closed-loop run and hold, as the command benches run them."""

import dataclasses
import math

import numpy as np

from . import MeasurementError, ngspice, servo
from .converter import (CAL_VECTORS, FRAME, VR, Stimulus, common_mode_drift, frame_start, input_dc,
                        residue_gain, simulate, cpu_seconds, update_windows)

TARGET = 8.0
WARMUP = 3            # frames with cal low before the first pair
DRIFT_LIMIT = 1e-4    # common modes move less than 0.1 mV a frame by the end of the warm-up
TRIM_CODES = (4, 12)
ROOM = {"temp": 27.0, "vdd": 1.8}


@dataclasses.dataclass
class Ledger:
    """CPU time and frames of every transient, for the time per frame."""

    seconds: float = 0.0
    frames: int = 0

    def add(self, log, frames):
        self.seconds += cpu_seconds(log)
        self.frames += frames

    @property
    def per_frame(self):
        return self.seconds / self.frames if self.frames else math.nan


class Servo:
    """One corner and sample of the converter, with the runs the servo needs."""

    def __init__(self, conditions, root, warmup=WARMUP):
        self.conditions, self.root, self.warmup = conditions, root, warmup
        self.ledger = Ledger()
        self.runs = 0

    def transient(self, stimulus, name):
        self.runs += 1
        waves, log = simulate(self.conditions, self.root, stimulus, f"{self.runs:02d}_{name}")
        self.ledger.add(log, stimulus.frames)
        return waves

    def pairs(self, trim, vctrl, count, after=0, name="pairs", room=False, save=()):
        """Warm-up, then count calibration pairs, then after conversion frames, all at one start of vctrl."""
        first = self.warmup
        frames = first + 2 * count + after
        stimulus = Stimulus(frames=frames, cal=list(range(first, first + 2 * count)), trim=trim, vctrl=vctrl,
                            input_lines=input_dc(0.0), save=CAL_VECTORS + tuple(save),
                            **(ROOM if room else {}))
        waves = self.transient(stimulus, name)
        drift = common_mode_drift(waves, range(first - 2, first))
        if drift > DRIFT_LIMIT:
            raise MeasurementError(f"the common modes still move {drift * 1e3:.3f} mV a frame after "
                                   f"{first} warm-up frames")
        return waves, drift

    def gain_at(self, trim, vctrl, room=False):
        """Residue gain of one pair with vctrl held at its start (the update comes after the residues)."""
        waves, _ = self.pairs(trim, vctrl, 1, name=f"gain_t{trim}", room=room)
        return residue_gain(waves)[0]

    def trim(self, vctrl):
        """Trim code at 27 C and 1.8 V: gains at two codes, interpolated to 8, and checked."""
        gains = {code: self.gain_at(code, vctrl, room=True) for code in TRIM_CODES}
        low, high = TRIM_CODES
        slope = (gains[high] - gains[low]) / (high - low)
        if slope == 0:
            raise MeasurementError("the trim code does not move the gain")
        code = int(min(15, max(0, round(low + (TARGET - gains[low]) / slope))))
        gains[code] = gains.get(code) or self.gain_at(code, vctrl, room=True)
        return code, gains

    def step(self, trim, start):
        """The servo step near a start of vctrl, from two pairs."""
        waves, _ = self.pairs(trim, start, 2, name=f"step_{start:.4f}")
        windows = update_windows(waves)
        return servo.step_from_windows(start, windows[-2:])

    def settle(self, trim, estimate, spread=0.05):
        return servo.find(lambda start: self.step(trim, start), estimate - spread, estimate + spread)

    def final(self, trim, vctrl, converting=10):
        """Closed loop from the settling point: the gain of the second pair, the remaining
        change per update, and vctrl's change over the converting frames after it."""
        waves, drift = self.pairs(trim, vctrl, 2, after=converting, name="final")
        gain, residues, steps = residue_gain(waves)
        windows = update_windows(waves)
        last = frame_start(self.warmup + 4)
        times = np.array([last + 2.5e-9, last + converting * FRAME - 5e-9])
        converting_change = float(np.diff(waves.at("v(xadc.vctrl)", times))[0]) / (converting - 0.1)
        return {"gain": gain, "residues": residues, "steps": steps, "windows": windows,
                "remaining": windows[-1] - windows[-2], "per_frame": converting_change, "drift": drift}

    def hold(self, trim, vctrl, seconds=100e-6):
        """vctrl's change over a hold with the clock stopped and the logic in reset,
        so that every switch, the filter switch with them, is open."""
        stimulus = Stimulus(frames=0, trim=trim, vctrl=vctrl, input_lines=input_dc(0.0), save=("v(xadc.vctrl)",),
                            stop_clock=2.5e-9, hold=seconds, tstep=seconds / 200, reset=True)
        waves = self.transient(stimulus, "hold")
        values = waves["v(xadc.vctrl)"]
        start = waves.at("v(xadc.vctrl)", [waves.time[-1] / 100])[0]
        return float(values[-1] - start)


def vctrl_position(point, low, high):
    if not high > low:
        raise MeasurementError(f"the servo range is empty ({low:.3f} V to {high:.3f} V)")
    return (point - low) / (high - low)


def turn_on(vctrl, gain):
    """Lowest vctrl at which dG/dvctrl reaches a third of its largest value."""
    vctrl, gain = np.asarray(vctrl, float), np.asarray(gain, float)
    if vctrl.size < 5 or np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("the gain sweep needs at least 5 rising vctrl points")
    slope = np.gradient(gain, vctrl)
    peak = np.max(slope)
    if peak <= 0:
        raise MeasurementError("the gain does not rise with vctrl")
    above = np.nonzero(slope >= peak / 3)[0][0]
    if above == 0:
        return float(vctrl[0])
    before, after = slope[above - 1], slope[above]
    return float(vctrl[above - 1] + (vctrl[above] - vctrl[above - 1]) * (peak / 3 - before) / (after - before))


@dataclasses.dataclass
class Range:
    """The servo's range: from the degeneration's turn-on to the error amplifier's top."""

    vctrl: np.ndarray
    gain: np.ndarray
    low: float
    high: float

    @property
    def middle(self):
        return (self.low + self.high) / 2

    @property
    def estimate(self):
        """vctrl at which the amplifier's DC gain is 8: a start for the settling point."""
        rising = np.nonzero(np.diff(self.gain) > 0)[0]
        if not rising.size or not self.gain.min() < TARGET < self.gain.max():
            raise MeasurementError(f"the gain spans {self.gain.min():.3f} to {self.gain.max():.3f} V/V, "
                                   f"so it never reaches {TARGET} on this sweep")
        above = np.nonzero(self.gain >= TARGET)[0][0]
        return float(np.interp(TARGET, self.gain[above - 1:above + 1], self.vctrl[above - 1:above + 1]))

    def slope(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, np.gradient(self.gain, self.vctrl)))


RANGE_DECK = """* servo range: residue amplifier gain against vctrl, error amplifier top
.include {header}
{conditions}
.include {netlist}
vsup vdd 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcm vcm 0 0.9
vvc vctrl 0 0.9
xbias1 vdd 0 vrefp vrefn nc_ota1 ib1 nc_err1 nc_cmo1 bias
xbias2 vdd 0 vrefp vrefn nc_ota2 ib2 ib_err nc_cmo2 bias
vip1 ip1 0 {above}
vin1 in1 0 {below}
vip2 ip2 0 {below}
vin2 in2 0 {above}
xplus vdd 0 ip1 in1 op1 on1 vctrl {trim} ib1 vcm resamp
xminus vdd 0 ip2 in2 op2 on2 vctrl {trim} ib2 vcm resamp
rl1 op1 on1 1g
rl2 op2 on2 1g
* error amplifier driven hard positive, its output into the filter
xerr vdd 0 eip ein vtop ib_err 0 {vdd} {vdd} 0 erramp
veip eips 0 pwl(0 0.9 20n 0.9 20.1n 1.2)
reip eips eip 100
vein eins 0 0.9
rein eins ein 100
.control
set wr_singlescale
set wr_vecnames
dc vvc 0.2 {vdd} 0.01
wrdata gain.txt v(op1) v(on1) v(op2) v(on2)
tran 1n 2u
meas tran erramp_top max v(vtop) from=1u to=2u
.endc
.end
"""


def servo_range(bench, trim=8, room=False):
    """Gain against vctrl (DC, both DAC steps) and the error amplifier's upper output limit, in one run."""
    conditions = bench.conditions
    vdd = ROOM["vdd"] if room else conditions.vdd
    extra = f".temp {ROOM['temp']}\n.param vdd={vdd}" if room else f".param vdd={vdd}"
    step = VR / 8 / 2
    text = RANGE_DECK.format(header=conditions.header, netlist=conditions.netlist, conditions=extra, vdd=vdd,
                             above=0.8 + step, below=0.8 - step,
                             trim=" ".join(str(vdd if trim >> bit & 1 else 0) for bit in (3, 2, 1, 0)))
    bench.runs += 1
    folder = conditions.folder / f"{bench.runs:02d}_range{'_room' if room else ''}"
    log = ngspice.run(text, folder, "range")
    found = ngspice.values(log)
    if "erramp_top" not in found:
        raise MeasurementError("the range run measured no error amplifier top")
    from .wave import Waves
    waves = Waves(folder / "gain.txt")
    vctrl = waves.time
    gain = ((waves["v(op1)"] - waves["v(on1)"]) - (waves["v(op2)"] - waves["v(on2)"])) / (VR / 4)
    return Range(vctrl, gain, turn_on(vctrl, gain), found["erramp_top"])
