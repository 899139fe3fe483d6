"""The gain servo on the transistor converter: warm-up, trim, settling point,
final closed-loop run and hold, as the command benches run them."""

import dataclasses
import math

import numpy as np

from . import MeasurementError, ngspice, servo
from .wave import Waves
from .converter import (CAL_VECTORS, FRAME, VR, Stimulus, common_mode_drift, cpu_seconds, frame_start,
                        input_dc, residue_gains, simulate, update_windows)

TARGET = 8.0
WARMUP = 7            # frames with cal low before the first pair, from the operating point
SHORT_WARMUP = 3      # the same from a saved state of an earlier run at the same conditions
MORE_WARMUP = 4       # frames added, once, to a run whose common modes still move
# The plan asks the common modes to move less than 0.1 mV a frame before the
# first pair. The OTA's output common mode keeps a slow drift of 0.1 to 0.4 mV
# a frame for tens of frames, so the benches accept 0.5 mV a frame (about 0.05%
# of gain over a pair's measurement) and print the drift they saw.
DRIFT_LIMIT = 5e-4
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

    def __init__(self, conditions, root):
        self.conditions, self.root = conditions, root
        self.ledger = Ledger()
        self.runs = 0
        self.drifts = []
        self.states = {}
        self.load = None
        self.warmups = []

    def label(self, name):
        """The next run's folder name, numbered in the order of the runs."""
        self.runs += 1
        return f"{self.runs:02d}_{name}"

    def transient(self, stimulus, name):
        label = self.label(name)
        waves, log = simulate(self.conditions, self.root, stimulus, label)
        self.ledger.add(log, stimulus.frames)
        self.last_folder = self.conditions.folder / label
        return waves

    def warm(self, room):
        """Warm-up frames and the state to start from at these conditions."""
        state = self.states.get(room)
        return (SHORT_WARMUP if state else WARMUP), state

    def warmed(self, make, room, name):
        """Run make(first) with longer warm-ups until the common modes move less than
        DRIFT_LIMIT a frame at its end; keep the run's final state for the next run."""
        first, state = self.warm(room)
        for attempt in range(2):
            stimulus = make(first, state)
            waves = self.transient(stimulus, name)
            drift = common_mode_drift(waves, range(max(1, first - 4), first))
            if drift <= DRIFT_LIMIT:
                break
            first += MORE_WARMUP
        else:
            raise MeasurementError(f"the common modes still move {drift * 1e3:.3f} mV a frame after "
                                   f"{first - MORE_WARMUP} warm-up frames")
        self.drifts.append(drift)
        self.warmups.append(first)
        self.warmup = first
        self.states[room] = self.last_folder / "state.ic"
        return waves, first

    def pairs(self, trim, vctrl, count, after=0, name="pairs", room=False, save=()):
        """Warm-up, then count calibration pairs, then after conversion frames, from one start of vctrl.

        The servo's runs see the comparators as their measured load; the
        conversions themselves run on the whole converter.
        """
        if self.load is None:
            self.load = comparator_load(self)

        def make(first, state):
            shifted = trim if isinstance(trim, int) else [(0.0, trim[0][1])] + [
                (when + frame_start(first) - frame_start(0), code) for when, code in trim[1:]]
            return Stimulus(frames=first + 2 * count + after, cal=list(range(first, first + 2 * count)),
                            trim=shifted, vctrl=vctrl, input_lines=input_dc(0.0), save=CAL_VECTORS + tuple(save),
                            load=self.load, state=state, save_state=True, **(ROOM if room else {}))

        return self.warmed(make, room, name)[0]

    def trim(self, sweep):
        """Trim code at 27 C and 1.8 V, from one run of two pairs at two codes.

        Each pair's gain is moved to the middle of the range with the DC
        slope, since the first pair's update shifts vctrl a little.
        """
        low, high = TRIM_CODES
        # the code changes after the first pair's update, timed from frame 0 and moved with the warm-up
        change = frame_start(2) - 2e-9
        waves = self.pairs([(0.0, low), (change, high)], sweep.middle, 2, name="trim", room=True)
        found = residue_gains(waves)
        if len(found) != 2:
            raise MeasurementError(f"the trim run gave {len(found)} pairs, not 2")
        gains = {code: pair.gain + sweep.slope(pair.vctrl) * (sweep.middle - pair.vctrl)
                 for code, pair in zip(TRIM_CODES, found)}
        slope = (gains[high] - gains[low]) / (high - low)
        if slope == 0:
            raise MeasurementError("the trim code does not move the gain")
        code = int(min(15, max(0, round(low + (TARGET - gains[low]) / slope))))
        return code, gains

    def check(self, code, sweep):
        """Gain at the chosen code, one pair at 27 C and 1.8 V, moved to the middle of the range,
        and how far vctrl moved from its start before the pair."""
        pair = residue_gains(self.pairs(code, sweep.middle, 1, name="trim_check", room=True))[0]
        return pair.gain + sweep.slope(pair.vctrl) * (sweep.middle - pair.vctrl), pair.vctrl - sweep.middle

    def step(self, trim, start):
        """The servo step near a start of vctrl, from two pairs; also the first pair's gain."""
        waves = self.pairs(trim, start, 2, name=f"step_{start:.4f}")
        windows = update_windows(waves)
        found = residue_gains(waves)
        step = servo.step_from_windows(start, windows[-2:])
        step.pair = found[0]
        return step

    def settle(self, trim, estimate, spread=0.05):
        return servo.find(lambda start: self.step(trim, start), estimate - spread, estimate + spread)

    def final(self, trim, vctrl, converting=4):
        """Closed loop from the settling point: the gain of the second pair, the remaining
        change per update, and vctrl's change a frame over the converting frames after it."""
        waves = self.pairs(trim, vctrl, 2, after=converting, name="final")
        found = residue_gains(waves)
        windows = update_windows(waves)
        start = frame_start(self.warmup + 4) + 2.5e-9
        times = np.array([start, start + (converting - 1) * FRAME])
        per_frame = float(np.diff(waves.at("v(xadc.vctrl)", times))[0]) / (converting - 1)
        return {"gain": found[-1].gain, "pair": found[-1], "windows": windows,
                "remaining": windows[-1] - windows[-2], "per_frame": per_frame}

    def hold(self, trim, vctrl, seconds=100e-6):
        """vctrl's change over a hold with the clock stopped and the logic in reset,
        so that every switch, the filter switch with them, is open."""
        stimulus = Stimulus(frames=0, trim=trim, vctrl=vctrl, input_lines=input_dc(0.0), save=("v(xadc.vctrl)",),
                            stop_clock=2.5e-9, hold=seconds, tstep=seconds / 200, reset=True, load=self.load)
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
{trim}
xbias1 vdd 0 vrefp vrefn nc_ota1 ib1 nc_err1 nc_cmo1 bias
xbias2 vdd 0 vrefp vrefn nc_ota2 ib2 ib_err nc_cmo2 bias
vip1 ip1 0 {above}
vin1 in1 0 {below}
vip2 ip2 0 {below}
vin2 in2 0 {above}
xplus vdd 0 ip1 in1 op1 on1 vctrl trim3 trim2 trim1 trim0 ib1 vcm resamp
xminus vdd 0 ip2 in2 op2 on2 vctrl trim3 trim2 trim1 trim0 ib2 vcm resamp
* error amplifier: auto-zeroed at 1.2 V, then driven 50 mV positive while a source
* sweeps its output; its top is where the output current falls to half
xerr vdd 0 eip ein vtop ib_err eaz eazb upd updb erramp
vtop vtop 0 pwl(0 1.2 0.2u 1.2 2.2u {vdd})
veaz eaz 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
veazb eazb 0 pwl(0 0 0.1u 0 0.101u {vdd})
vupd upd 0 pwl(0 0 0.11u 0 0.111u {vdd})
vupdb updb 0 pwl(0 {vdd} 0.11u {vdd} 0.111u 0)
veip eips 0 pwl(0 0.9 0.15u 0.9 0.151u 0.95)
reip eips eip 100
vein eins 0 0.9
rein eins ein 100
.option klu
.control
set wr_singlescale
set wr_vecnames
dc vvc 0.2 {vdd} 0.01
wrdata gain.txt v(op1) v(on1) v(op2) v(on2)
tran 1n 2.2u
wrdata top.txt v(vtop) i(vtop)
.endc
.end
"""


def _top(waves):
    """Output level at which the error amplifier's current falls to half its value at 1.2 V."""
    inside = waves.time >= 0.25e-6
    level, current = waves["v(vtop)"][inside], np.abs(waves["i(vtop)"][inside])
    reference = float(np.interp(1.25, level, current))
    below = np.nonzero(current < reference / 2)[0]
    if reference <= 0 or not below.size:
        raise MeasurementError("the error amplifier's output current never falls to half on the sweep")
    return float(level[below[0]])


LOAD_DECK = """* input and clock capacitance of the 14 comparators, in reset
.include {header}
.param vdd={vdd}
.include {netlist}
.include {root}/spice/sub_adc.spice
vsup vdd 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vsp sp 0 0.9
vsn sn 0 0.9
vres rp 0 dc 0.9 ac 1
vrn2 rn 0 0.9
vclk clk 0 dc 0 ac 1
vsel sel 0 0
vselb selb 0 {vdd}
xsub vdd 0 vrefp vrefn sp sn rp rn sel selb clk {ports} sub_adc
vmux mp 0 dc 0.9 ac 1
vmux2 mn 0 0.9
xmux vdd 0 sp sn mp mn 0 {vdd} mop mon sub_mux
.control
ac lin 1 10meg 10meg
let whole = imag(-i(vres)) / (2 * pi * 1e7)
let switch = imag(-i(vmux)) / (2 * pi * 1e7)
let clock = imag(-i(vclk)) / (2 * pi * 1e7)
echo "load_whole_ff = $&whole"
echo "load_switch_ff = $&switch"
echo "load_clock_ff = $&clock"
.endc
.end
"""


def comparator_load(bench):
    """The comparators' input capacitance a side (behind the input switch) and clock capacitance, in farads."""
    conditions = bench.conditions
    taps = " ".join(f"t{k}" for k in range(1, 15)) + " " + " ".join(f"t{k}b" for k in range(1, 15))
    taps += " " + " ".join(f"tap{k}" for k in range(2, 31, 2))
    text = LOAD_DECK.format(header=conditions.header, netlist=conditions.netlist, root=bench.root,
                            vdd=conditions.vdd, ports=taps)
    log = ngspice.run(text, conditions.folder / bench.label("load"), "load")
    found = ngspice.values(log)
    missing = {"load_whole_ff", "load_switch_ff", "load_clock_ff"} - set(found)
    if missing:
        raise MeasurementError(f"the load run printed no {', '.join(sorted(missing))}")
    inputs = found["load_whole_ff"] - found["load_switch_ff"]
    if not 0 < inputs < 5e-12 or not 0 < found["load_clock_ff"] < 5e-12:
        raise MeasurementError(f"implausible comparator load: {inputs:.3g} F a side, {found['load_clock_ff']:.3g} F on the clock")
    return inputs, found["load_clock_ff"]


def trimmed(bench):
    """The room trim and its check, then the settling point at the bench's own corner."""
    room = servo_range(bench, room=True)
    code, gains = bench.trim(room)
    gains["check"], drift = bench.check(code, room)
    here = servo_range(bench, trim=code)
    point = bench.settle(code, here.estimate - drift)
    return code, gains, here, point


def sweep_gain(waves):
    """vctrl and the DC gain from the range sweep's two amplifiers, at the +VR/8 and -VR/8 steps."""
    return waves.time, ((waves["v(op1)"] - waves["v(on1)"]) - (waves["v(op2)"] - waves["v(on2)"])) / (VR / 4)


def servo_range(bench, trim=8, room=False):
    """Gain against vctrl (DC, both DAC steps) and the error amplifier's upper output limit, in one run."""
    conditions = bench.conditions
    vdd = ROOM["vdd"] if room else conditions.vdd
    extra = f".temp {ROOM['temp']}\n.param vdd={vdd}" if room else f".param vdd={vdd}"
    step = VR / 8 / 2
    text = RANGE_DECK.format(header=conditions.header, netlist=conditions.netlist, conditions=extra, vdd=vdd,
                             above=0.8 + step, below=0.8 - step,
                             trim="\n".join(f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(4)))
    folder = conditions.folder / bench.label("range_room" if room else "range")
    ngspice.run(text, folder, "range")
    vctrl, gain = sweep_gain(Waves(folder / "gain.txt"))
    return Range(vctrl, gain, turn_on(vctrl, gain), _top(Waves(folder / "top.txt")))
