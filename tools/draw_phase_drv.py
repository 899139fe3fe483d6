#!/usr/bin/env python3
"""Writes xschem/phase_drv.sch: one buffer chain a row, inputs on the left and outputs on the right.

The cell is regular, so it is drawn by this script rather than by hand;
edit the tables here and run it again (make phase_drv_sch).
"""
import sys

from xsheet import CAP, Rail, Sheet as BaseSheet

# phase and the drive of its two inverters, in units of a 1/2 um pair
PHASES = [
    ("a_smp", 1.5), ("sel", 1.0), ("a_top", 1.5), ("az", 1.5), ("a_hold", 2.5), ("a_rst", 1.5),
    ("b_smp", 1.5), ("b_tie", 1.5), ("b_hold", 2.5), ("b_rst", 1.5),
    ("cs", 1.5), ("c1", 1.0), ("c2", 1.0), ("ev", 1.5), ("eaz", 1.0), ("upd", 1.0), ("ovr", 1.0),
    ("ovp", 1.0), ("ovn", 1.0),
]
# the sub-ADC's select follows bank A's sampling phase
SOURCE = {"sel": "a_smp"}

NFET = "C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}"
PFET = "C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}}"

# columns: input pins, input fan-out, output pins
LEFT = -300
FANOUT = -160
RIGHT = 1200
ROW = 300


class Sheet(BaseSheet):
    def __init__(self):
        super().__init__()
        self.devices = 0

    def supply(self, y, low=90, left=None, port=None):
        top = Rail("vdd", y - 90, LEFT if port == "vdd" else left, port == "vdd")
        bottom = Rail("vss", y + low, LEFT if port == "vss" else left, port == "vss")
        self.rails += [top, bottom]
        return top, bottom

    def fet(self, template, x, y, name, w, l):
        self.lines.append(template.format(x=x, y=y, name=name, w=w, l=l))
        self.points += [(x + 20, y - 30), (x - 20, y), (x + 20, y + 30), (x + 20, y)]

    def inverter(self, rails, x, y, wn, wp, l=0.15):
        """gate line at x - 20 and drain line at x + 20, both crossing y"""
        top, bottom = rails
        self.devices += 1
        k = self.devices
        self.fet(PFET, x, y - 60, f"MP{k}", wp, l)
        self.fet(NFET, x, y + 60, f"MN{k}", wn, l)
        self.wire((x - 20, y - 60), (x - 20, y), (x - 20, y + 60))
        self.wire((x + 20, y - 30), (x + 20, y), (x + 20, y + 30))
        self.wire((x + 20, y - 60), (x + 50, y - 60), (x + 50, top.y))
        self.wire((x + 20, y + 60), (x + 50, y + 60), (x + 50, bottom.y))
        if bottom.y > y + 90:
            self.wire((x + 20, y + 90), (x + 20, bottom.y))
        top.tap(x + 20, x + 50)
        bottom.tap(x + 20, x + 50)
        return (x - 20, y), (x + 20, y)

    def nand(self, rails, x, y, other):
        """pfets side by side, nfets stacked; the second input reaches its gates by label"""
        top, bottom = rails
        self.devices += 1
        k = self.devices
        self.fet(PFET, x, y - 60, f"MPA{k}", 1.0, 0.15)
        self.fet(PFET, x + 180, y - 60, f"MPB{k}", 1.0, 0.15)
        self.fet(NFET, x, y + 60, f"MNA{k}", 1.0, 0.15)
        self.fet(NFET, x, y + 160, f"MNB{k}", 1.0, 0.15)
        self.wire((x - 20, y - 60), (x - 20, y), (x - 20, y + 60))
        self.wire((x + 20, y - 30), (x + 20, y), (x + 20, y + 30))
        self.wire((x + 200, y - 30), (x + 200, y))
        self.wire((x + 20, y), (x + 200, y))
        self.wire((x + 20, y + 90), (x + 20, y + 110), (x + 20, y + 130))
        self.name(x + 20, y + 110, f"nand{k}")
        self.label(x + 160, y - 60, other)
        self.label(x - 20, y + 160, other)
        self.wire((x + 20, y - 60), (x + 50, y - 60), (x + 50, top.y))
        self.wire((x + 200, y - 60), (x + 230, y - 60), (x + 230, top.y))
        self.wire((x + 20, y + 60), (x + 50, y + 60), (x + 50, y + 160), (x + 50, bottom.y))
        self.wire((x + 20, y + 160), (x + 50, y + 160))
        top.tap(x + 20, x + 50, x + 200, x + 230)
        bottom.tap(x + 20, x + 50)
        return (x - 20, y), (x + 200, y)

    def load(self, bottom, x, y, name, value):
        """wire-load capacitor hung from the line at y onto the vss rail"""
        self.lines.append(CAP.format(x=x, y=bottom.y - 30, name=name, value=value))
        self.points += [(x, bottom.y - 60), (x, bottom.y)]
        self.wire((x, y), (x, bottom.y - 60))
        bottom.tap(x)


def draw():
    sheet = Sheet()
    inputs = ["clk"] + [f"l_{name}" for name, _ in PHASES if name not in SOURCE] + ["l_cmp"]
    outputs = [net for name, _ in PHASES for net in (name, name + "b")] + ["cmpd", "trk", "trkb", "ck1", "ck1b", "ck2", "ck2b"]
    fanout = {}

    def feed(net, point):
        """bring an input from its pin, or from the row that took it first, to a gate line"""
        y = point[1]
        if net in fanout:
            sheet.wire(fanout[net], (FANOUT, y), point)
        else:
            sheet.pin("ipin", LEFT, y, net)
            sheet.wire((LEFT, y), (FANOUT, y), point)
        fanout[net] = (FANOUT, y)

    def output(net, *points):
        end = (RIGHT, points[-1][1])
        sheet.wire(*points, end)
        sheet.pin("opin", *end, net)

    # phase buffers
    sheet.text(0, -170, "complement drives the true stage")
    for row, (name, drive) in enumerate(PHASES):
        y = ROW * row
        rails = sheet.supply(y, left=-100, port="vdd" if row == 0 else None)
        first, middle = sheet.inverter(rails, 0, y, 1.0 * drive, 2.0 * drive)
        gate, out = sheet.inverter(rails, 200, y, 1.0 * drive, 2.0 * drive)
        feed("l_" + SOURCE.get(name, name), first)
        sheet.wire(middle, (100, y), gate)
        output(name + "b", (100, y), (100, y + 130))
        output(name, out, (360, y))
        sheet.load(rails[1], 360, y, f"CW{row}", "5f")

    # comparator edge
    y = ROW * len(PHASES) + 50
    sheet.text(0, y - 170, "about 0.4 ns behind the phases: long-channel stages")
    sheet.text(600, y - 140, "drives 14 comparators")
    rails = sheet.supply(y, left=-100)
    stages = [sheet.inverter(rails, 0, y, 0.42, 0.84, l=0.6), sheet.inverter(rails, 200, y, 0.42, 0.84, l=0.6),
              sheet.inverter(rails, 400, y, 1.5, 3.0), sheet.inverter(rails, 600, y, 6.0, 12.0)]
    feed("l_cmp", stages[0][0])
    for k, ((_, out), (gate, _)) in enumerate(zip(stages, stages[1:])):
        sheet.wire(out, (out[0] + 80, y), gate)
        sheet.name(out[0] + 80, y, f"cmp_d{k + 1}")
    output("cmpd", stages[-1][1], (760, y))
    sheet.load(rails[1], 760, y, "CWC", "30f")

    # comparators' track-and-hold, opened on the undelayed edge ahead of cmpd
    y += ROW
    sheet.text(0, y - 170, "track low while the comparators evaluate: 56 switch gates")
    rails = sheet.supply(y, left=-100)
    stages = [sheet.inverter(rails, 0, y, 1.0, 2.0), sheet.inverter(rails, 200, y, 2.0, 4.0),
              sheet.inverter(rails, 400, y, 6.0, 12.0)]
    feed("l_cmp", stages[0][0])
    sheet.wire(stages[0][1], (60, y), (100, y), stages[1][0])
    sheet.name(60, y, "trk_d1")
    sheet.wire(stages[1][1], (300, y), stages[2][0])
    sheet.name(300, y, "trk_d2")
    output("trk", stages[2][1], (560, y))
    sheet.load(rails[1], 560, y, "CWT", "30f")
    y += 250
    rails = sheet.supply(y, left=300)
    gate, out = sheet.inverter(rails, 400, y, 6.0, 12.0)
    sheet.wire((100, y - 250), (100, y), gate)
    output("trkb", out, (560, y))
    sheet.load(rails[1], 560, y, "CWTB", "30f")

    # cmfb clocks: ck1 in the upper rows, ck2 in the lower ones, each nand gated by the other's delayed copy
    top = y + 350
    upper = sheet.supply(top, low=190, left=100)
    bottom = top + 700
    lower = sheet.supply(bottom, low=190, left=-100, port="vss")
    sheet.text(0, top - 170, "non-overlapping cmfb phases")

    gate, clock_bar = sheet.inverter(lower, 0, bottom, 0.5, 1.0)
    feed("clk", gate)

    def clock_half(rails, y, other, first, name):
        """nand gated by the other phase's delayed copy, two inverters, and this phase's delayed copy"""
        gate, out = sheet.nand(rails, 200, y, other + "d")
        first(gate)
        gate, clock = sheet.inverter(rails, 600, y, 1.0, 2.0)
        sheet.wire(out, (500, y), gate)
        sheet.name(500, y, name + "n")
        gate, out = sheet.inverter(rails, 800, y, 1.0, 2.0)
        sheet.wire(clock, (700, y), gate)
        output(name + "b", out)
        output(name, (700, y), (700, y + 240))
        delay = sheet.supply(y + 400, left=900)
        gate, out = sheet.inverter(delay, 1000, y + 400, 0.42, 0.84, l=0.3)
        sheet.wire((700, y + 240), (700, y + 400), gate)
        sheet.wire(out, (1080, y + 400))
        sheet.label(1080, y + 400, name + "d", flip=1)

    def from_bar(gate):
        sheet.wire(clock_bar, (100, bottom), gate)
        sheet.name(100, bottom, "clkb")

    clock_half(upper, top, "ck2", lambda gate: feed("clk", gate), "ck1")
    sheet.text(960, top + 520, "0.3 um channel: non-overlap time")
    clock_half(lower, bottom, "ck1", from_bar, "ck2")

    return sheet.finish(["vdd", "vss"] + inputs + outputs)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/phase_drv.sch"
    with open(path, "w") as out:
        out.write(draw())
