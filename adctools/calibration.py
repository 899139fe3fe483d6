"""The gain servo on the transistor converter: warm-up, trim, settling point
from two side runs, and the hold, as the command benches run them."""

import dataclasses
import functools
import math
import re
import resource

import numpy as np

from . import MeasurementError, ngspice, servo
from .wave import Waves
from .converter import (CAL_VECTORS, MODES, SOURCE_MODE, VCM, VR, Numerics, Stimulus, frame_means,
                        frame_readings, input_dc, residue_gains, servo_start, start, update_windows)

# the comparators in the servo's runs: "load" (their measured capacitance) or "transistors"
COMPARATORS = "load"

# Tolerances of the side runs, whose pairs give the gain, from the convergence study.
# Warm-ups and the trim's predictions keep the defaults: their error moves no figure.
NUMERICS = Numerics(reltol=1e-3, chgtol=1e-15)
DEFAULT = Numerics()

TARGET = 8.0
ROOM = {"temp": 27.0, "vdd": 1.8}
TRIM_CODES = (4, 12)

WARMUP = 10             # frames with cal low from the operating point
EXTENSION = 7           # frames added from the saved state while the common modes still move
EXTENSIONS = 2
DRIFT_FRAMES = 6        # frames fitted for the drift, at the end of each warm-up
DRIFT_LIMIT = 1e-4
SHORT_WARMUP = 2        # frames with cal low ahead of the pairs, from a warm-up state

SIDE_OFFSET = 0.030
SIDE_PAIRS = 3
CONVERTING = 7          # converting frames after the upper run's last pair, for the hold fit
TRIM_PAIRS = 1
ACCEPT_PCT = 0.05
HOLD_CONVERSIONS = 1000
HOLD_SECONDS = 100e-6
# vctrl and the source common mode are read at tick 4, 1.25 ns after its rising
# edge, where no phase changes: the gate coupling steps vctrl by millivolts at the edges
READ_TICK = 4.25


@dataclasses.dataclass
class Ledger:
    """CPU time of every ngspice run, and of the converter transients by their tolerances."""

    seconds: float = 0.0
    transients: dict = dataclasses.field(default_factory=dict)

    def add(self, job, stimulus=None):
        self.seconds += job.cpu_seconds
        if stimulus is not None:
            seconds, frames = self.transients.get(stimulus.numerics.options, (0.0, 0))
            self.transients[stimulus.numerics.options] = (seconds + job.cpu_seconds, frames + stimulus.frames)

    @property
    def frames(self):
        return sum(frames for _, frames in self.transients.values())

    def per_frame(self, numerics=None):
        """CPU seconds a frame, of every transient or of those at one setting."""
        found = [self.transients.get(numerics.options, (0.0, 0))] if numerics else list(self.transients.values())
        seconds, frames = sum(item[0] for item in found), sum(item[1] for item in found)
        return seconds / frames if frames else math.nan


def cpu_minutes():
    """CPU time of this process and every child it waited for, from the kernel."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


@dataclasses.dataclass
class Warmup:
    state: object
    frames: int
    drift: servo.Rate

    @property
    def met(self):
        return abs(self.drift.per_frame) < DRIFT_LIMIT


class Servo:
    """One corner and sample of the converter, with the runs the servo needs."""

    def __init__(self, conditions, root, numerics=NUMERICS, comparators=COMPARATORS):
        self.conditions, self.root = conditions, root
        self.numerics, self.comparators = numerics, comparators
        self.ledger = Ledger()
        self.runs = 0
        self.warmups = {}
        self.spans = {}
        self._load = None
        self.restarted = None       # the zero about which the side runs were made again, if they were

    def label(self, name):
        """The next run's folder name, numbered in the order of the runs."""
        self.runs += 1
        return f"{self.runs:02d}_{name}"

    @property
    def load(self):
        if self.comparators == "transistors":
            return None
        if self.comparators != "load":
            raise MeasurementError(f"the servo's comparators are 'load' or 'transistors', not {self.comparators!r}")
        if self._load is None:
            self._load = comparator_load(self)
        return self._load

    def together(self, runs):
        """Run transients two at a time; return their waveforms in order."""
        labels = [self.label(name) for _, name in runs]
        jobs = ngspice.pool([functools.partial(start, self.conditions, self.root, stimulus, label)
                             for (stimulus, _), label in zip(runs, labels)])
        for job, (stimulus, _) in zip(jobs, runs):
            self.ledger.add(job, stimulus)
        self.last = [job.folder for job in jobs]
        self.last_jobs = jobs
        return [Waves(job.folder / "waves.txt") for job in jobs]

    def stimulus(self, frames, trim, vctrl, room=False, numerics=DEFAULT, **settings):
        extra = dict(ROOM) if room else {}
        return Stimulus(frames=frames, trim=trim, vctrl=vctrl, input_lines=input_dc(0.0), load=self.load,
                        numerics=numerics, **extra, **settings)

    def warm(self, trim, vctrl, room=False):
        """The warm-up state at these conditions: cal low from the operating point until the
        common modes' frame means drift less than DRIFT_LIMIT a frame, or the bound is reached."""
        key = "room" if room and not self.at_room else "here"
        if key in self.warmups:
            return self.warmups[key]
        state, total = None, 0
        for _ in range(EXTENSIONS + 1):
            frames = WARMUP if state is None else EXTENSION
            stimulus = self.stimulus(frames, trim, vctrl, room, state=state, save_state=True,
                                     save=tuple(name for mode in MODES for name in mode))
            waves = self.together([(stimulus, f"warmup_{key}")])[0]
            total += frames
            fitted = range(frames - DRIFT_FRAMES, frames)
            drift = servo.worst_drift(list(fitted), [frame_means(waves, *mode, fitted) for mode in MODES])
            state = self.last[0] / "state.ic"
            if abs(drift.per_frame) < DRIFT_LIMIT:
                break
        self.warmups[key] = Warmup(state, total, drift)
        return self.warmups[key]

    @property
    def at_room(self):
        return (abs(self.conditions.temp - ROOM["temp"]) < 0.01 and abs(self.conditions.vdd - ROOM["vdd"]) < 1e-3)

    def closed(self, trim, vctrl, pairs, converting=0, room=False, state=None, numerics=DEFAULT):
        """A closed-loop run from a warm-up state: short warm-up, pairs, converting frames."""
        return self.stimulus(SHORT_WARMUP + 2 * pairs + converting, trim, vctrl, room, numerics,
                             cal=list(range(SHORT_WARMUP, SHORT_WARMUP + 2 * pairs)), state=state,
                             save=CAL_VECTORS)

    def trim(self, middle, sweeps):
        """Trim code at 27 C and 1.8 V: the settling point predicted for two codes from
        one run each, interpolated to the middle of the range.

        Each pair predicts the point as its vctrl plus its gain error over dG/dvctrl
        from the DC sweep at that code.
        """
        warm = self.warm(TRIM_CODES[0], middle, room=True)
        runs = [(self.closed(code, middle, TRIM_PAIRS, room=True, state=warm.state), f"trim{code}")
                for code in TRIM_CODES]
        predicted = {}
        for code, waves in zip(TRIM_CODES, self.together(runs)):
            pairs = residue_gains(waves)
            levels = held_levels(middle, update_windows(waves), pairs)
            predicted[code] = float(np.mean([level + (TARGET - pair.gain) / sweeps[code].slope(level)
                                             for level, pair in zip(levels, pairs)]))
        low, high = TRIM_CODES
        if predicted[high] == predicted[low]:
            raise MeasurementError("the trim code does not move the settling point")
        per_code = (predicted[high] - predicted[low]) / (high - low)
        code = int(min(15, max(0, round(low + (middle - predicted[low]) / per_code))))
        return code, predicted

    def sides(self, trim, predicted, pairs=SIDE_PAIRS, converting=CONVERTING):
        """Two closed-loop runs side by side, started SIDE_OFFSET either side of the predicted
        point; the upper one goes on converting for the hold fit."""
        warm = self.warm(trim, predicted)
        starts = (predicted - SIDE_OFFSET, predicted + SIDE_OFFSET)
        runs = [(self.closed(trim, value, pairs, after, state=warm.state, numerics=self.numerics),
                 f"side_{value:.4f}") for value, after in zip(starts, (0, converting))]
        found = []
        for value, waves in zip(starts, self.together(runs)):
            gains = residue_gains(waves)
            windows = list(update_windows(waves))
            levels = held_levels(value, windows, gains)
            # the first pair, at the start, makes no update that the fit reads
            side = servo.Side(value, windows, [(level, pair.gain) for level, pair in zip(levels[1:], gains[1:])])
            found.append((side, gains, waves))
        return found

    def settle(self, trim, predicted, pairs=SIDE_PAIRS, converting=CONVERTING, shape=None):
        """The settling point from the two side runs about the prediction. Where the line
        through their updates crosses zero outside them, the prediction was off by more than
        SIDE_OFFSET: the two runs are made once more about that zero, and the point is theirs."""
        sides = self.sides(trim, predicted, pairs, converting)
        first = [side for side, _, _ in sides]
        _, _, zero = servo.update_line(first)
        self.restarted = None
        if not servo.bracketed(first, zero):
            self.restarted = zero
            sides = self.sides(trim, zero, pairs, converting)
        return sides, servo.settling_point([side for side, _, _ in sides], shape=shape)

    def droop(self, trim, vctrl):
        """vctrl's change over a 100 us stopped clock, on the gain core and bias alone,
        every switch open."""
        conditions = self.conditions
        trims = "\n".join(f"vtrim{bit} trim{bit} 0 {conditions.vdd if trim >> bit & 1 else 0}" for bit in range(4))
        starts = "\n".join(line.replace("xadc.xcore.", "xcore.").replace("xadc.vctrl", "vctrl")
                           for line in servo_start(vctrl))
        text = DROOP_DECK.format(header=conditions.header, netlist=conditions.netlist, root=self.root,
                                 vdd=conditions.vdd, trims=trims, starts=starts, vcm=VCM, stop=HOLD_SECONDS + 1e-6)
        folder = conditions.folder / self.label("droop")
        job = ngspice.run(text, folder, "droop")
        self.ledger.add(job)
        waves = Waves(folder / "droop.txt")
        return float(np.diff(waves.at("v(vctrl)", [1e-6, HOLD_SECONDS + 1e-6]))[0])


def held_levels(start, windows, pairs):
    """vctrl held through each pair: the start, then each update window's value.

    Read between update windows, not at the pairs' sampling edges, where the
    degeneration MOS's gate coupling steps vctrl by millivolts.
    """
    if len(windows) != len(pairs):
        raise MeasurementError(f"the run gave {len(pairs)} pairs but {len(windows)} update windows")
    return [start] + [float(value) for value in windows[:-1]]


def hold_fit(waves, pairs=SIDE_PAIRS, converting=CONVERTING):
    """vctrl's change a converting frame over the frames after the last pair, leaving out the first."""
    first = SHORT_WARMUP + 2 * pairs + 1
    frames = list(range(first, SHORT_WARMUP + 2 * pairs + converting))
    vctrl = frame_readings(waves, "v(xadc.vctrl)", frames, READ_TICK)
    mode = (frame_readings(waves, SOURCE_MODE[0], frames, READ_TICK)
            + frame_readings(waves, SOURCE_MODE[1], frames, READ_TICK)) / 2
    return servo.hold_rate(frames, vctrl, mode)


DROOP_DECK = """* vctrl held with the clock stopped: gain core and bias, every switch open
.include {header}
.param vdd={vdd}
.include {netlist}
.include {root}/spice/gain_core.spice
vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcms vcmss 0 {vcm}
rcm vcmss vcm 5
xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
* the OTA's mirror input
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
* the OTA's output common mode at the amplifier's input, bank A's and the DAC's nodes at vcm
vvip vips 0 0.8
rvip vips vip 100
vvin vins 0 0.8
rvin vins vin 100
vdac dacs 0 {vcm}
rdacp dacs dacp 1k
rdacn dacs dacn 1k
rsap dacs sap 1k
rsan dacs san 1k
{trims}
vlow low 0 0
vhigh high 0 {vdd}
xcore vdd 0 vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn
+ dacp dacn sap san low high low high low high low high low high low high low high gain_core
{starts}
.option klu method=gear
.save v(vctrl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:.4e} 0 50n
wrdata droop.txt v(vctrl)
.endc
.end
"""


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
    """The servo's range: from the degeneration's turn-on to the error amplifier's top, within
    the span where its gain through the input capacitors holds GAIN_FLOOR_DB."""

    vctrl: np.ndarray
    gain: np.ndarray
    low: float
    high: float
    output_top: float = math.nan
    gain_span: tuple = (math.nan, math.nan)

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

    def at(self, vctrl):
        """DC gain at vctrl, interpolated on the sweep."""
        return np.interp(vctrl, self.vctrl, self.gain)


# supplies and references of the gain core's own decks, at room or at the bench's conditions
DECK_HEAD = """.include {header}
{conditions}
.include {netlist}
vsup vdd 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
"""

RANGE_DECK = """* servo range: residue amplifier gain against vctrl, error amplifier top
""" + DECK_HEAD + """vcm vcm 0 0.9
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
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvc 0.2 {vdd} 0.01
wrdata gain.txt v(op1) v(on1) v(op2) v(on2)
tran 1n 2.2u
wrdata top.txt v(vtop) i(vtop)
.endc
.end
"""

GAIN_DECK = """* error amplifier's gain through its input capacitors against vctrl, switches open, at the
* common mode that auto-zero leaves: the inductors hold its gates at vctrl and at its output
""" + DECK_HEAD + """xbias vdd 0 vrefp vrefn nc_ota nc_res ib_err nc_cmo bias
vlo lo 0 0
vhi hi 0 {vdd}
vgc vgc 0 0.9
lgp vgc xerr.gp 1e12
lgn xerr.out xerr.gz 1e12
vsum sum 0 dc 0.9 ac 0.5
vsumn sumn 0 dc 0.9 ac 0.5 180
xerr vdd 0 sum sumn vgc ib_err lo hi lo hi erramp
.option klu
.control
set num_threads=1
let gains = vector({count})
let index = 0
foreach level {levels}
  alter vgc dc = $level
  ac lin 1 1e3 1e3
  let gain = db(v(xerr.out) / (v(sum) - v(sumn)))
  let gains[index] = gain
  let index = index + 1
end
echo aalpha_db $&gains
.endc
.end
"""

# the range ends where the error amplifier's gain through its input capacitors falls below this
GAIN_FLOOR_DB = 45.0
GAIN_LEVELS = np.round(np.arange(0.60, 1.801, 0.02), 2)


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
vtrk trk 0 {vdd}
vtrkb trkb 0 0
xsub vdd 0 vrefp vrefn sp sn rp rn sel selb trk trkb clk {ports} sub_adc
vmux mp 0 dc 0.9 ac 1
vmux2 mn 0 0.9
xmux vdd 0 sp sn mp mn 0 {vdd} mop mon sub_mux
.control
set num_threads=1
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
    job = ngspice.run(text, conditions.folder / bench.label("load"), "load")
    bench.ledger.add(job)
    log = job.log
    found = ngspice.values(log)
    missing = {"load_whole_ff", "load_switch_ff", "load_clock_ff"} - set(found)
    if missing:
        raise MeasurementError(f"the load run printed no {', '.join(sorted(missing))}")
    inputs = found["load_whole_ff"] - found["load_switch_ff"]
    if not 0 < inputs < 5e-12 or not 0 < found["load_clock_ff"] < 5e-12:
        raise MeasurementError(f"implausible comparator load: {inputs:.3g} F a side, {found['load_clock_ff']:.3g} F on the clock")
    return inputs, found["load_clock_ff"]


@dataclasses.dataclass
class Prediction:
    code: int
    room_points: dict
    here: Range
    vctrl: float


def predict(bench):
    """Trim code at 27 C and 1.8 V, and the settling point predicted at the bench's own
    corner: its DC estimate moved by the room runs' offset from theirs."""
    middle = servo_range(bench, room=True).middle
    sweeps = {code: servo_range(bench, trim=code, room=True) for code in TRIM_CODES}
    code, points = bench.trim(middle, sweeps)
    low, high = TRIM_CODES
    offsets = [points[tried] - sweeps[tried].estimate for tried in TRIM_CODES]
    offset = offsets[0] + (offsets[1] - offsets[0]) * (code - low) / (high - low)
    here = servo_range(bench, trim=code)
    return Prediction(code, points, here, here.estimate + offset)


def sweep_gain(waves):
    """vctrl and the DC gain from the range sweep's two amplifiers, at the +VR/8 and -VR/8 steps."""
    return waves.time, ((waves["v(op1)"] - waves["v(on1)"]) - (waves["v(op2)"] - waves["v(on2)"])) / (VR / 4)


def deck_conditions(conditions, room):
    """Supply and the deck lines that set the temperature and supply: 27 C and 1.8 V at room."""
    if room:
        return ROOM["vdd"], f".temp {ROOM['temp']}\n.param vdd={ROOM['vdd']}"
    return conditions.vdd, f".param vdd={conditions.vdd}"


def servo_range(bench, trim=8, room=False):
    """Gain against vctrl (DC, both DAC steps) and the error amplifier's upper output limit, in one run."""
    conditions = bench.conditions
    if not 0 <= trim <= 15:
        raise MeasurementError(f"trim code {trim} is outside 0 to 15")
    vdd, extra = deck_conditions(conditions, room)
    step = VR / 8 / 2
    text = RANGE_DECK.format(header=conditions.header, netlist=conditions.netlist, conditions=extra, vdd=vdd,
                             above=0.8 + step, below=0.8 - step,
                             trim="\n".join(f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(4)))
    folder = conditions.folder / bench.label(f"range{trim}_room" if room else f"range{trim}")
    bench.ledger.add(ngspice.run(text, folder, "range"))
    vctrl, gain = sweep_gain(Waves(folder / "gain.txt"))
    top = _top(Waves(folder / "top.txt"))
    span = erramp_span(bench, room)
    low, high = max(turn_on(vctrl, gain), span[0]), min(top, span[1])
    if not high > low:
        raise MeasurementError(f"the servo range is empty: turn-on and gain floor give {low:.3f} V, "
                               f"the output top and gain floor {high:.3f} V")
    return Range(vctrl, gain, low, high, top, span)


def erramp_span(bench, room):
    """The span of vctrl over which the error amplifier holds GAIN_FLOOR_DB, one run for each
    condition: it does not depend on the trim code."""
    key = "room" if room and not bench.at_room else "here"
    if key not in bench.spans:
        conditions = bench.conditions
        vdd, extra = deck_conditions(conditions, key == "room")
        levels = GAIN_LEVELS[GAIN_LEVELS <= vdd + 1e-9]
        text = GAIN_DECK.format(header=conditions.header, netlist=conditions.netlist, conditions=extra, vdd=vdd,
                                count=levels.size, levels=" ".join(f"{level:.2f}" for level in levels))
        folder = conditions.folder / bench.label(f"erramp_{key}")
        job = ngspice.run(text, folder, "gain")
        bench.ledger.add(job)
        bench.spans[key] = gain_span(levels, aalpha_readings(job.log, levels.size))
    return bench.spans[key]


AALPHA = re.compile(r"^aalpha_db((?:[ \t]+\S+)+)[ \t]*$", re.M)


def aalpha_readings(log, count):
    """The error amplifier's gains in dB, as the gain deck echoes them on one line."""
    found = AALPHA.findall(log)
    if len(found) != 1:
        raise MeasurementError(f"the gain run printed {len(found)} lines of error amplifier gains, not one")
    try:
        gains = np.array([float(value) for value in found[0].split()])
    except ValueError as error:
        raise MeasurementError(f"an error amplifier gain could not be read: {error}") from None
    if gains.size != count:
        raise MeasurementError(f"the gain run printed {gains.size} error amplifier gains, not {count}")
    return gains


def gain_span(levels, gains_db, floor=GAIN_FLOOR_DB):
    """The span of vctrl around the largest gain over which the gain holds the floor, its ends
    interpolated between readings; a reading at the sweep's end holds it to that end."""
    levels, gains_db = np.asarray(levels, float), np.asarray(gains_db, float)
    if levels.size < 3 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(gains_db)):
        raise MeasurementError("the error amplifier's gain needs at least 3 finite readings at rising vctrl")
    peak = int(np.argmax(gains_db))
    if gains_db[peak] < floor:
        raise MeasurementError(f"the error amplifier's gain peaks at {gains_db[peak]:.1f} dB, under {floor:.0f} dB")

    def crossing(inside, outside):
        g0, g1 = gains_db[inside], gains_db[outside]
        return float(levels[inside] + (levels[outside] - levels[inside]) * (g0 - floor) / (g0 - g1))

    low, high = float(levels[0]), float(levels[-1])
    for k in range(peak, 0, -1):
        if gains_db[k - 1] < floor:
            low = crossing(k, k - 1)
            break
    for k in range(peak, levels.size - 1):
        if gains_db[k + 1] < floor:
            high = crossing(k, k + 1)
            break
    return low, high
