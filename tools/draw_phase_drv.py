#!/usr/bin/env python3
"""Writes xschem/phase_drv.sch: one buffer group a phase, placed on a grid.

The cell is regular, so it is drawn by this script rather than by hand;
edit the tables here and run it again (make phase_drv_sch).
"""
import sys

# phase and the drive of its two inverters, in units of a 1/2 um pair
PHASES = [
    ("a_smp", 1.5), ("sel", 1.0), ("a_top", 1.5), ("az", 1.5), ("a_hold", 2.5), ("a_rst", 1.5),
    ("b_smp", 1.5), ("b_tie", 1.5), ("b_hold", 2.5), ("b_rst", 1.5),
    ("cs", 1.5), ("c1", 1.0), ("c2", 1.0), ("ev", 1.5), ("eaz", 1.0), ("upd", 1.0), ("ovr", 1.0),
    ("ovp", 1.0), ("ovn", 1.0),
]
# the sub-ADC's select follows bank A's sampling phase
SOURCE = {"sel": "a_smp"}

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NFET = "C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}"
PFET = "C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 model=pfet_01v8 spiceprefix=X}}"
LABEL = "C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{n} lab={net}}}"
PIN = "C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}"
TEXT = "T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"


class Sheet:
    def __init__(self):
        self.lines, self.labels, self.pins, self.devices = [], 0, 0, 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(LABEL.format(x=x, y=y, n=self.labels, net=net))

    def pin(self, kind, x, y, net):
        self.pins += 1
        self.lines.append(PIN.format(kind=kind, x=x, y=y, n=self.pins, net=net))

    def inverter(self, x, y, a, z, wn, wp, l=0.15):
        """pfet above nfet, gates at (x-20, y -/+ 60)"""
        self.devices += 1
        k = self.devices
        self.lines.append(PFET.format(x=x, y=y - 60, name=f"MP{k}", w=wp, l=l))
        self.label(x - 20, y - 60, a)
        self.label(x + 20, y - 90, "vdd")
        self.label(x + 20, y - 60, "vdd")
        self.label(x + 20, y - 30, z)
        self.lines.append(NFET.format(x=x, y=y + 60, name=f"MN{k}", w=wn, l=l))
        self.label(x - 20, y + 60, a)
        self.label(x + 20, y + 30, z)
        self.label(x + 20, y + 90, "vss")
        self.label(x + 20, y + 60, "vss")

    def nand(self, x, y, a, b, z, wn, wp):
        """two pfets in parallel, two nfets in series"""
        self.devices += 1
        k = self.devices
        self.lines.append(PFET.format(x=x, y=y - 60, name=f"MPA{k}", w=wp, l=0.15))
        self.label(x - 20, y - 60, a)
        self.label(x + 20, y - 90, "vdd")
        self.label(x + 20, y - 60, "vdd")
        self.label(x + 20, y - 30, z)
        self.lines.append(PFET.format(x=x + 100, y=y - 60, name=f"MPB{k}", w=wp, l=0.15))
        self.label(x + 80, y - 60, b)
        self.label(x + 120, y - 90, "vdd")
        self.label(x + 120, y - 60, "vdd")
        self.label(x + 120, y - 30, z)
        self.lines.append(NFET.format(x=x, y=y + 60, name=f"MNA{k}", w=wn, l=0.15))
        self.label(x - 20, y + 60, a)
        self.label(x + 20, y + 30, z)
        self.label(x + 20, y + 90, f"nand{k}")
        self.label(x + 20, y + 60, "vss")
        self.lines.append(NFET.format(x=x, y=y + 160, name=f"MNB{k}", w=wn, l=0.15))
        self.label(x - 20, y + 160, b)
        self.label(x + 20, y + 130, f"nand{k}")
        self.label(x + 20, y + 190, "vss")
        self.label(x + 20, y + 160, "vss")


def draw():
    sheet = Sheet()
    inputs = ["clk"] + [f"l_{name}" for name, _ in PHASES if name not in SOURCE] + ["l_cmp"]
    outputs = [net for name, _ in PHASES for net in (name, name + "b")] + ["cmpd", "trk", "trkb", "ck1", "ck1b", "ck2", "ck2b"]
    for net in ("vdd", "vss"):
        sheet.pin("iopin", -400, -200 + 40 * sheet.pins, net)
    for net in inputs:
        sheet.pin("ipin", -400, -200 + 40 * sheet.pins, net)
    for net in outputs:
        sheet.pin("opin", -400, -200 + 40 * sheet.pins, net)

    # phase buffers
    sheet.lines.append(TEXT.format(text="complement drives the true stage", x=0, y=-320))
    for row, (name, drive) in enumerate(PHASES):
        x, y = 0, 400 * row
        source = "l_" + SOURCE.get(name, name)
        sheet.inverter(x, y, source, name + "b", 1.0 * drive, 2.0 * drive)
        sheet.inverter(x + 200, y, name + "b", name, 1.0 * drive, 2.0 * drive)
        sheet.lines.append(f"C {{capa.sym}} {x + 560} {y} 0 0 {{name=CW{row} m=1 value=5f}}")
        sheet.label(x + 560, y - 30, name)
        sheet.label(x + 560, y + 30, "vss")

    # comparator edge
    y = 400 * len(PHASES)
    sheet.lines.append(TEXT.format(text="about 0.4 ns behind the phases: long-channel stages", x=0, y=y - 150))
    sheet.inverter(0, y, "l_cmp", "cmp_d1", 0.42, 0.84, l=0.6)
    sheet.inverter(200, y, "cmp_d1", "cmp_d2", 0.42, 0.84, l=0.6)
    sheet.inverter(400, y, "cmp_d2", "cmp_d3", 1.5, 3.0)
    sheet.lines.append(TEXT.format(text="drives 14 comparators", x=600, y=y - 150))
    sheet.inverter(600, y, "cmp_d3", "cmpd", 6.0, 12.0)
    sheet.lines.append(f"C {{capa.sym}} 760 {y} 0 0 {{name=CWC m=1 value=30f}}")
    sheet.label(760, y - 30, "cmpd")
    sheet.label(760, y + 30, "vss")

    # comparators' track-and-hold, opened on the undelayed edge ahead of cmpd
    y += 400
    sheet.lines.append(TEXT.format(text="track low while the comparators evaluate: 56 switch gates", x=0, y=y - 150))
    sheet.inverter(0, y, "l_cmp", "trk_d1", 1.0, 2.0)
    sheet.inverter(200, y, "trk_d1", "trk_d2", 2.0, 4.0)
    sheet.inverter(400, y, "trk_d2", "trk", 6.0, 12.0)
    sheet.inverter(600, y, "trk_d1", "trkb", 6.0, 12.0)
    sheet.lines.append(f"C {{capa.sym}} 760 {y} 0 0 {{name=CWT m=1 value=30f}}")
    sheet.label(760, y - 30, "trk")
    sheet.label(760, y + 30, "vss")
    sheet.lines.append(f"C {{capa.sym}} 860 {y} 0 0 {{name=CWTB m=1 value=30f}}")
    sheet.label(860, y - 30, "trkb")
    sheet.label(860, y + 30, "vss")

    # cmfb clocks
    y += 400
    sheet.lines.append(TEXT.format(text="non-overlapping cmfb phases", x=0, y=y - 150))
    sheet.inverter(0, y, "clk", "clkb", 0.5, 1.0)
    sheet.nand(200, y, "clk", "ck2d", "ck1n", 1.0, 1.0)
    sheet.inverter(450, y, "ck1n", "ck1", 1.0, 2.0)
    sheet.inverter(650, y, "ck1", "ck1b", 1.0, 2.0)
    sheet.inverter(850, y, "ck1", "ck1d", 0.42, 0.84, l=0.3)
    sheet.nand(1050, y, "clkb", "ck1d", "ck2n", 1.0, 1.0)
    sheet.inverter(1300, y, "ck2n", "ck2", 1.0, 2.0)
    sheet.inverter(1500, y, "ck2", "ck2b", 1.0, 2.0)
    sheet.inverter(1700, y, "ck2", "ck2d", 0.42, 0.84, l=0.3)
    return HEADER + "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/phase_drv.sch"
    with open(path, "w") as out:
        out.write(draw())
