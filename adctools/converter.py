"""Transient decks of the whole converter: the analog macro, its logic on
Icarus through d_cosim, and the pins driven through real source impedances."""

import dataclasses
import os
from pathlib import Path

import numpy as np

from . import MeasurementError, ngspice

FRAME = 100e-9
TICK = 5e-9
# first rising clock edge after reset: tick 0 of frame 0
START = 7.5e-9
VREFP, VREFN, VCM = 1.3, 0.5, 0.9
VR = VREFP - VREFN
LSB = 2 * VR / 1024

PHASES = ("l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cmp "
          "l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn")
THERMOMETER = " ".join(f"t{k}" for k in range(14, 0, -1))
CODE = " ".join(f"code{bit}" for bit in range(9, -1, -1))


# The error amplifier's gate behind its input capacitor is auto-zeroed onto vctrl
# and shares about 40% of its charge with the filter; started elsewhere it moves
# vctrl by tens of mV in the first pair. Its other inner nodes follow vctrl too.
ERRAMP_NODES = ("xadc.xcore.xerr.gp", "xadc.xcore.xerr.gn", "xadc.xcore.xerr.out", "xadc.xcore.xerr.fm")

# Summing nodes and both plates of the storage capacitors start at vcm in every
# run. Carried from a run that ended inside a calibration frame they hold the
# last error signal, which moved the first update window by millivolts.
CAL_NODES = ("xadc.xcore.eip", "xadc.xcore.ein") + tuple(
    f"xadc.xcore.xcal.{plate}{index}{side}" for plate in "ta" for index in "12" for side in "pn")


def servo_start(vctrl):
    """.ic lines that put every floating node of the servo at a defined level."""
    nodes = [(node, vctrl) for node in ("xadc.vctrl",) + ERRAMP_NODES] + [(node, VCM) for node in CAL_NODES]
    return [f".ic v({node})={level:.6f}" for node, level in nodes]


def servo_node(line):
    """Whether an .ic line of a saved state sets one of the servo's floating nodes, or a node
    inside the filter resistor, which the operating point then solves from vctrl and fm."""
    line = line.lower()
    return "v(xadc.xcore.xerr.xr1." in line or any(f"v({node})" in line
                                                   for node in ("xadc.vctrl",) + ERRAMP_NODES + CAL_NODES)


def frame_start(frame):
    return START + frame * FRAME


@dataclasses.dataclass
class Conditions:
    """What the sign-off tool passes to a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
        except KeyError as missing:
            raise MeasurementError(f"the bench runs under the sign-off tool, which sets {missing}") from None


@dataclasses.dataclass
class Numerics:
    """Integration settings of the converter transients."""

    reltol: float = 1e-3
    chgtol: float = 1e-14
    tstep: float = 0.1e-9
    tmax: float = 1e-9

    @property
    def options(self):
        return f"reltol={self.reltol:g} chgtol={self.chgtol:g}"


@dataclasses.dataclass
class Stimulus:
    """One transient of the converter."""

    frames: int
    cal: list = dataclasses.field(default_factory=list)     # frame indices with cal high
    trim: object = 8                                          # a code, or [(time, code), ...]
    vctrl: float = None
    input_lines: str = ""
    vdd: float = None
    temp: float = None
    save: tuple = ()
    load: tuple = None                                        # comparators' input and clock farads, in place of them
    state: Path = None                                        # node voltages to start from (wrnodev)
    save_state: bool = False
    numerics: Numerics = dataclasses.field(default_factory=Numerics)


def input_dc(differential):
    """Differential DC input about vcm, each side through 25 ohm."""
    return (f"vinp inps 0 {VCM + differential / 2:.6f}\nrinp inps vinp 25\n"
            f"vinn inns 0 {VCM - differential / 2:.6f}\nrinn inns vinn 25\n")


def input_steps(levels, first_frame):
    """Differential input held at one level a frame, changed while bank A holds."""
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        # change in C2, well away from bank A's sampling window
        when = frame_start(first_frame + index) - 3 * TICK
        for side, points, sign in (("p", points_p, 1), ("n", points_n, -1)):
            value = VCM + sign * level / 2
            if not points:
                points.append(f"0 {value:.6f}")
            points.append(f"{when:.4e} {points[-1].split()[-1]} {when + 0.2e-9:.4e} {value:.6f}")
    return (f"vinp inps 0 pwl({' '.join(points_p)})\nrinp inps vinp 25\n"
            f"vinn inns 0 pwl({' '.join(points_n)})\nrinn inns vinn 25\n")


def input_sine(amplitude, frequency, delay=0.0, phase=0.0):
    """Differential sine of the given peak differential amplitude, starting at phase (degrees) after delay."""
    return (f"vinp inps 0 sin({VCM} {amplitude / 2:.6f} {frequency:.6e} {delay:.4e} 0 {phase:.6f})\nrinp inps vinp 25\n"
            f"vinn inns 0 sin({VCM} {-amplitude / 2:.6f} {frequency:.6e} {delay:.4e} 0 {phase:.6f})\n"
            "rinn inns vinn 25\n")


def cal_source(frames, vdd):
    """cal high over the listed frames, changed in the middle of tick 10 of the frame before."""
    points, level = ["0 0"], 0.0
    for frame in range(max(frames, default=-1) + 2):
        wanted = vdd if frame in frames else 0.0
        if wanted != level:
            when = frame_start(frame - 1) + 10.5 * TICK
            points.append(f"{when:.4e} {level} {when + 0.1e-9:.4e} {wanted}")
            level = wanted
    return f"vcal cal 0 pwl({' '.join(points)})\n"


def trim_source(trim, bit, vdd):
    """A trim pin: a DC level, or a schedule of codes changed with 0.2 ns edges."""
    if isinstance(trim, int):
        return f"{vdd if trim >> bit & 1 else 0}"
    points, level = [], None
    for when, code in trim:
        wanted = vdd if code >> bit & 1 else 0
        if level is None:
            points.append(f"0 {wanted}")
        elif wanted != level:
            points.append(f"{when:.4e} {level} {when + 0.2e-9:.4e} {wanted}")
        level = wanted
    return f"pwl({' '.join(points)})"


def deck(conditions, root, stimulus, folder):
    """The text of one transient deck."""
    vdd = stimulus.vdd if stimulus.vdd is not None else conditions.vdd
    stop = frame_start(stimulus.frames) - 0.1e-9
    vvp = Path(root, "build/rtl/adc_cosim.vvp")
    if not vvp.exists():
        raise MeasurementError(f"{vvp} is missing: run make rtl")
    link = Path(folder, "cosim.vvp")
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    logic = Path(root, "benches/cosim/adc_logic.spice").read_text().replace("$ROOT/build/rtl/adc_cosim.vvp", "./cosim.vvp")
    Path(folder, "adc_logic.spice").write_text(logic)

    clock = f"pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)"
    reset = f"pwl(0 0 5n 0 5.1n {vdd})"
    trim = "\n".join(f"vtrim{bit} trims{bit} 0 {trim_source(stimulus.trim, bit, vdd)}\nrtrim{bit} trims{bit} trim{bit} 1k"
                      for bit in range(4))
    lines = [
        f"* converter transient, {conditions.corner}",
        f".include {conditions.header}",
    ]
    if stimulus.temp is not None:
        lines.append(f".temp {stimulus.temp}")
    lines += [
        f".param vdd={vdd}",
        f".include {conditions.netlist}",
        f".include {Path(root, 'spice/sha.spice')}",
        f".include {Path(root, 'spice/gain_core.spice')}",
    ]
    if stimulus.load is None:
        lines.append(f".include {Path(root, 'spice/sub_adc.spice')}")
    else:
        lines += [f".param cmp_cin={stimulus.load[0]:.4e} cmp_cclk={stimulus.load[1]:.4e}",
                  f".include {Path(root, 'benches/servo/sub_adc_load.spice')}"]
    lines += [
        f".include {Path(root, 'spice/cyclic_adc.spice')}",
        ".include adc_logic.spice",
        f"vsup vdds 0 {vdd}", "rsup vdds vdd 0.2",
        f"vrp vrps 0 {VREFP}", "rrp vrps vrefp 5",
        f"vrn vrns 0 {VREFN}", "rrn vrns vrefn 5",
        f"vcms vcmss 0 {VCM}", "rcm vcmss vcm 5",
        f"vclk clks 0 {clock}", "rclk clks clk 50",
        f"vrst rst_n 0 {reset}",
        cal_source(stimulus.cal, vdd).strip(),
        trim,
        stimulus.input_lines.strip(),
        f"xadc vdd 0 vinp vinn vrefp vrefn vcm clk trim3 trim2 trim1 trim0 {PHASES} {THERMOMETER} cyclic_adc",
        f"xlogic clk rst_n cal {THERMOMETER} {PHASES} {CODE} valid adc_logic_cosim",
    ]
    if stimulus.state is not None:
        lines += [line for line in Path(stimulus.state).read_text().splitlines()
                  if line.startswith(".ic ") and "xadc." in line and not servo_node(line)]
    else:
        # the OTA's CMFB node floats at the operating point
        lines.append(".ic v(xadc.xsha.xota.cmc)=0.83")
    if stimulus.vctrl is None:
        raise MeasurementError("every converter run starts vctrl at a defined level")
    lines += servo_start(stimulus.vctrl)
    numerics = stimulus.numerics
    lines += [
        f".option acct klu method=gear xtrtol=7 {numerics.options}",
        f".save {' '.join(stimulus.save)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {numerics.tstep:.3e} {stop:.6e} 0 {numerics.tmax:.3e}",
        f"wrdata waves.txt {' '.join(stimulus.save)}",
        *(["wrnodev state.ic"] if stimulus.save_state else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start(conditions, root, stimulus, name):
    """Start one transient."""
    folder = Path(conditions.folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    return ngspice.start(deck(conditions, root, stimulus, folder), folder, name)


@dataclasses.dataclass
class Pair:
    gain: float
    residues: tuple
    steps: tuple
    vctrl: float
    taps: tuple = None


# Bank B's tie gates hold its top plates at vcm through lvt transmission gates, which
# stop conducting early in b_tie's fall. On the side runs at ss, 0 C the pair gains are
# flat within 0.001% with b_tie between 97% and 90% of the supply and grow from about
# 85% on, as the comparators' track-and-holds go to hold and kick rop - ron.
TIE_OPEN = 0.9


def residue_gains(waves, tie_open=TIE_OPEN):
    """Gain of every whole calibration pair: residue difference over DAC step difference.

    The DAC levels are read where bank A samples them (az opening in S) and
    the residues where bank B samples them, as its tie gates open (b_tie
    falling through tie_open of the supply at R(15)) in the frames whose
    c1 or c2 is high. Where the run saved tap18 and tap14, their difference
    is read at the DAC's sampling instants.
    """
    high = np.max(waves["v(xadc.c1)"])
    firsts = waves.crossings("v(xadc.c1)", high / 2, rising=False)
    seconds = waves.crossings("v(xadc.c2)", high / 2, rising=False)
    ties = waves.crossings("v(xadc.b_tie)", high * tie_open, rising=False)
    az = waves.crossings("v(xadc.az)", high / 2, rising=False)
    pairs = []
    for second in seconds:
        before = firsts[(firsts < second) & (firsts > second - 1.5 * FRAME)]
        if not before.size:
            continue
        instants = [ties[ties < end][-1] for end in (before[-1], second)]
        # the sampling az opening is the one at R(8) of the same frame, before the bridge window
        samples = [az[(az < when) & (az > when - 8 * TICK)][0] for when in instants]
        residue = tuple(float(waves.at("v(xadc.rop)", when)[0] - waves.at("v(xadc.ron)", when)[0]) for when in instants)
        step = tuple(float(waves.at("v(xadc.dacp)", when)[0] - waves.at("v(xadc.dacn)", when)[0]) for when in samples)
        if step[0] - step[1] <= 0:
            raise MeasurementError(f"the DAC steps of a pair are not +1 then -1 ({step[0]:.4f} V, {step[1]:.4f} V)")
        taps = None
        if "v(xadc.tap18)" in waves.names:
            taps = tuple(float(waves.at("v(xadc.tap18)", when)[0] - waves.at("v(xadc.tap14)", when)[0]) for when in samples)
        pairs.append(Pair((residue[0] - residue[1]) / (step[0] - step[1]), residue, step,
                          float(waves.at("v(xadc.vctrl)", instants[1])[0]), taps))
    if not pairs:
        raise MeasurementError("the run holds no whole calibration pair")
    return pairs


def step_error_pct(pairs):
    """Mean error of bank A's sampled +1 to -1 step against twice the taps' difference (tap18 - tap14)."""
    errors = []
    for pair in pairs:
        if pair.taps is None or min(pair.taps) <= 0:
            raise MeasurementError("the run read no tap18 - tap14 at the sampling instants")
        errors.append(((pair.steps[0] - pair.steps[1]) / (pair.taps[0] + pair.taps[1]) - 1) * 100)
    return float(np.mean(errors))


SOURCE_MODE = ("v(xadc.xcore.xresamp.sp)", "v(xadc.xcore.xresamp.sn)")
MODES = (("v(xadc.vop)", "v(xadc.von)"), ("v(xadc.rop)", "v(xadc.ron)"))
CAL_VECTORS = ("v(xadc.c1)", "v(xadc.c2)", "v(xadc.b_tie)", "v(xadc.az)", "v(xadc.upd)", "v(xadc.rop)", "v(xadc.ron)",
               "v(xadc.dacp)", "v(xadc.dacn)", "v(xadc.vctrl)", "v(xadc.vop)", "v(xadc.von)", "v(xadc.tap18)",
               "v(xadc.tap14)") + SOURCE_MODE


def update_windows(waves):
    """vctrl after each update window: read 1 ns after the filter switch opens."""
    high = np.max(waves["v(xadc.upd)"])
    ends = waves.crossings("v(xadc.upd)", high / 2, rising=False) + 1e-9
    ends = ends[ends <= waves.time[-1]]
    return waves.at("v(xadc.vctrl)", ends)


def frame_means(waves, positive, negative, frames):
    """Mean over each listed frame of the common mode of two vectors."""
    mode = (waves[positive] + waves[negative]) / 2
    means = []
    for frame in frames:
        start, end = frame_start(frame), frame_start(frame + 1)
        if start < waves.time[0] or end > waves.time[-1] + 0.2e-9:
            raise MeasurementError(f"frame {frame} lies outside the run")
        end = min(end, waves.time[-1])
        inside = (waves.time > start) & (waves.time < end)
        times = np.concatenate(([start], waves.time[inside], [end]))
        levels = np.concatenate(([np.interp(start, waves.time, mode)], mode[inside], [np.interp(end, waves.time, mode)]))
        means.append(np.trapezoid(levels, times) / (end - start))
    return np.array(means)


def frame_readings(waves, name, frames, tick):
    """A vector read at the same tick of each listed frame."""
    return waves.at(name, [frame_start(frame) + tick * TICK for frame in frames])
