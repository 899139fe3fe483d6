"""Transient decks of the whole converter: the analog macro, its logic on
Icarus through d_cosim, and the pins driven through real source impedances."""

import dataclasses
import os
from pathlib import Path

import numpy as np

from . import MeasurementError, ngspice
from .wave import Waves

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
ERRAMP_NODES = ("gp", "gn", "out", "fm")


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
    stop_clock: float = None                                  # clock held low from this time on
    hold: float = 0.0                                         # extra time after the clock stops
    reset: bool = False                                       # logic held in reset throughout
    load: tuple = None                                        # comparators' input and clock farads, in place of them
    state: Path = None                                        # node voltages to start from (wrnodev)
    save_state: bool = False
    tstep: float = 0.1e-9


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


def input_sine(amplitude, frequency, delay=0.0):
    """Differential sine of the given peak differential amplitude."""
    return (f"vinp inps 0 sin({VCM} {amplitude / 2:.6f} {frequency:.6e} {delay:.4e})\nrinp inps vinp 25\n"
            f"vinn inns 0 sin({VCM} {-amplitude / 2:.6f} {frequency:.6e} {delay:.4e})\nrinn inns vinn 25\n")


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
    """The text of one transient deck, and the name of its waveform file."""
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
    if stimulus.stop_clock is not None:
        edges = int((stimulus.stop_clock - 2.5e-9) // TICK)
        clock = f"pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n 0 {edges})" if edges > 0 else "0"
        stop = stimulus.stop_clock + stimulus.hold
    reset = "0" if stimulus.reset else f"pwl(0 0 5n 0 5.1n {vdd})"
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
    # vctrl and the error amplifier's nodes that share charge with it start together
    started = ["xadc.vctrl"] + [f"xadc.xcore.xerr.{node}" for node in ERRAMP_NODES]
    if stimulus.state is not None:
        lines += [line for line in Path(stimulus.state).read_text().splitlines()
                  if line.startswith(".ic ") and "xadc." in line
                  and not (stimulus.vctrl is not None and ("v(xadc.vctrl)" in line or "v(xadc.xcore.xerr." in line))]
    else:
        # the OTA's CMFB node floats at the operating point
        lines.append(".ic v(xadc.xsha.xota.cmc)=0.83")
    if stimulus.vctrl is not None:
        lines += [f".ic v({node})={stimulus.vctrl:.6f}" for node in started]
    vectors = ["v(valid)"] + [f"v(code{bit})" for bit in range(10)] + list(stimulus.save)
    tmax = f" 0 {stimulus.tstep:.3e}" if stimulus.reset else ""
    lines += [
        ".option acct klu method=gear xtrtol=7",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {stimulus.tstep:.3e} {stop:.6e}{tmax}",
        f"wrdata waves.txt {' '.join(vectors)}",
        *(["wrnodev state.ic"] if stimulus.save_state else []),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, root, stimulus, name):
    """Run one transient; return its waveforms and the ngspice log."""
    folder = Path(conditions.folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    log = ngspice.run(deck(conditions, root, stimulus, folder), folder, name)
    return Waves(folder / "waves.txt"), log


def cpu_seconds(log):
    """ngspice's own analysis time, for the CPU time per frame."""
    for line in log.splitlines():
        if line.strip().startswith("Total analysis time"):
            return float(line.split("=")[1])
    raise MeasurementError("the log holds no analysis time")


@dataclasses.dataclass
class Pair:
    gain: float
    residues: tuple
    steps: tuple
    vctrl: float


def residue_gains(waves):
    """Gain of every whole calibration pair: residue difference over DAC step difference.

    The DAC levels are read where bank A samples them (az opening in S) and
    the residues where the storage capacitors are sampled, at the summing
    nodes' opening (bank B's b_tie falling at R(15)) in the frames whose
    c1 or c2 is high.
    """
    high = np.max(waves["v(xadc.c1)"])
    firsts = waves.crossings("v(xadc.c1)", high / 2, rising=False)
    seconds = waves.crossings("v(xadc.c2)", high / 2, rising=False)
    ties = waves.crossings("v(xadc.b_tie)", high / 2, rising=False)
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
        pairs.append(Pair((residue[0] - residue[1]) / (step[0] - step[1]), residue, step,
                          float(waves.at("v(xadc.vctrl)", instants[1])[0])))
    if not pairs:
        raise MeasurementError("the run holds no whole calibration pair")
    return pairs


CAL_VECTORS = ("v(xadc.c1)", "v(xadc.c2)", "v(xadc.b_tie)", "v(xadc.az)", "v(xadc.upd)", "v(xadc.rop)", "v(xadc.ron)",
               "v(xadc.dacp)", "v(xadc.dacn)", "v(xadc.vctrl)", "v(xadc.vop)", "v(xadc.von)")


def update_windows(waves):
    """vctrl after each update window: read 1 ns after the filter switch opens."""
    high = np.max(waves["v(xadc.upd)"])
    ends = waves.crossings("v(xadc.upd)", high / 2, rising=False) + 1e-9
    ends = ends[ends <= waves.time[-1]]
    return waves.at("v(xadc.vctrl)", ends)


def common_mode_drift(waves, frames):
    """Drift a frame of the OTA's and the amplifier's output common modes, read at tick
    14 of each of the listed frames: the slope of a straight line through them, so that
    the integration's scatter of a few hundred microvolts from frame to frame averages out."""
    frames = np.asarray(list(frames), dtype=float)
    if frames.size < 2:
        raise MeasurementError("the drift needs at least two frames")
    times = np.array([frame_start(frame) + 14.5 * TICK for frame in frames])
    drift = 0.0
    for positive, negative in (("v(xadc.vop)", "v(xadc.von)"), ("v(xadc.rop)", "v(xadc.ron)")):
        mode = (waves.at(positive, times) + waves.at(negative, times)) / 2
        drift = max(drift, abs(float(np.polyfit(frames, mode, 1)[0])))
    return drift
