#!/usr/bin/env python3
"""Writes xschem/sha_dac.sch: the override gates, the tap decoder and the tap switches.

The cell has 15 rows of the same few gates, so it is drawn by this script
rather than by hand; edit the tables here and run it again.
"""
import sys

# tap switch sizes (W, L in um) by the tap's level
NMOS_SWITCH = (16.0, 0.15)
PMOS_SWITCH = (48.0, 0.35)
# taps up to NMOS_TOP are NMOS only, from PMOS_BOTTOM up PMOS only, and lvt transmission gates between
NMOS_TOP = 10
PMOS_BOTTOM = 22

# gate sizes (nfet W, pfet W) at L = 0.15 um
FIRST_GATE = (0.42, 0.84)
BIT_DRIVE = (1.0, 2.0)
DECODE_GATE = (1.0, 1.0)
SELECT_DRIVE = (2.0, 4.0)
SELECT_BAR_DRIVE = (3.0, 6.0)

WIRE_LOAD = "10f"

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET = "C {{sky130_fd_pr/{model}.sym}} {x} {y} {rot} {flip} {{name={name} W={w} L={l} nf={nf} mult=1 model={model} spiceprefix=X}}"
LABEL = "C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n} lab={net}}}"
PIN = "C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}"
WIRE = "N {x1} {y1} {x2} {y2} {{}}"
TEXT = "T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"
CAP = "C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}"

BITS = range(1, 15)
LEAVES = range(15)


def tap_of(side, leaf):
    """dacp takes tap 16 + 2D and dacn tap 16 - 2D, with D = leaf - 7"""
    return 2 * leaf + 2 if side == "p" else 30 - 2 * leaf


def literals(leaf):
    """(bit, level) pairs that the tree reads on the way to a leaf: t8, t4 or t12, t2 to t14, then the odd bit"""
    path, node = [], 0
    for step in (8, 4, 2, 1):
        bit = node + step
        if bit > 14:
            continue
        high = leaf >= bit
        path.append((bit, high))
        if high:
            node = bit
    return path


class Sheet:
    def __init__(self):
        self.lines, self.labels, self.pins = [], 0, 0

    def fet(self, kind, x, y, name, w, l, lvt=False, nf=1, upside_down=False):
        model = f"{kind}fet_01v8" + ("_lvt" if lvt else "")
        rot, flip = (2, 1) if upside_down else (0, 0)
        self.lines.append(FET.format(model=model, x=x, y=y, rot=rot, flip=flip, name=name, w=w, l=l, nf=nf))

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(LABEL.format(x=x, y=y, n=self.labels, net=net, flip=flip))

    def pin(self, kind, net):
        self.pins += 1
        self.lines.append(PIN.format(kind=kind, x=-400, y=-400 + 40 * self.pins, n=self.pins, net=net))

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(WIRE.format(x1=x1, y1=y1, x2=x2, y2=y2))

    def text(self, x, y, text):
        self.lines.append(TEXT.format(x=x, y=y, text=text))

    def pfet_top(self, x, y, name, w, gate):
        """pfet with its source on vdd; returns its drain"""
        self.fet("p", x, y, name, w, 0.15)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, "vdd", 1)
        self.label(x + 20, y, "vdd", 1)
        return x + 20, y + 30

    def nfet_bottom(self, x, y, name, w, gate):
        """nfet with its source on vss; returns its drain"""
        self.fet("n", x, y, name, w, 0.15)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, "vss", 1)
        self.label(x + 20, y, "vss", 1)
        return x + 20, y - 30

    def inverter(self, x, y, name, size):
        """input at (x - 60, y), output at (x + 60, y)"""
        wn, wp = size
        self.fet("p", x, y - 60, f"MP{name}", wp, 0.15)
        self.fet("n", x, y + 60, f"MN{name}", wn, 0.15)
        for dy, rail in ((-60, "vdd"), (60, "vss")):
            self.label(x + 20, y + dy, rail, 1)
        self.label(x + 20, y - 90, "vdd", 1)
        self.label(x + 20, y + 90, "vss", 1)
        self.wire((x - 20, y - 60), (x - 20, y), (x - 20, y + 60))
        self.wire((x - 60, y), (x - 20, y))
        self.wire((x + 20, y - 30), (x + 20, y), (x + 20, y + 30))
        self.wire((x + 20, y), (x + 60, y))
        return x + 60, y

    def nand(self, x, y, name, inputs, size):
        """parallel pfets above a series nfet stack; output at (x + 100 n + 40, y)"""
        wn, wp = size
        count = len(inputs)
        drains = [self.pfet_top(x + 100 * i, y - 60, f"MP{name}{i}", wp, net) for i, net in enumerate(inputs)]
        out = (x + 100 * count + 40, y)
        self.wire(drains[0], (drains[0][0], y))
        for drain in drains[1:]:
            self.wire(drain, (drain[0], y))
        self.wire((drains[0][0], y), *[(d[0], y) for d in drains[1:]], out)
        top = (x + 20, y)
        for i, net in enumerate(inputs):
            cy = y + 60 + 80 * i
            self.fet("n", x, cy, f"MN{name}{i}", wn, 0.15)
            self.label(x - 20, cy, net)
            self.label(x + 20, cy, "vss", 1)
            self.wire(top, (x + 20, cy - 30))
            top = (x + 20, cy + 30)
        self.label(top[0], top[1], "vss", 1)
        return out

    def nor(self, x, y, name, inputs, size):
        """series pfet stack above parallel nfets; output at (x + 140, y)"""
        wn, wp = size
        bottom = (x + 20, y - 240)
        self.label(bottom[0], bottom[1], "vdd", 1)
        for i, net in enumerate(inputs):
            cy = y - 190 + 80 * i
            self.fet("p", x, cy, f"MP{name}{i}", wp, 0.15)
            self.label(x - 20, cy, net)
            self.label(x + 20, cy, "vdd", 1)
            self.wire(bottom, (x + 20, cy - 30))
            bottom = (x + 20, cy + 30)
        drains = [self.nfet_bottom(x + 100 * i, y + 60, f"MN{name}{i}", wn, net) for i, net in enumerate(inputs)]
        out = (x + 140, y)
        self.wire(bottom, (x + 20, y))
        for drain in drains:
            self.wire(drain, (drain[0], y))
        self.wire((x + 20, y), (x + 120, y), out)
        return out

    def aoi22(self, x, y, name, pairs, size):
        """not (a0 b0 + a1 b1): two pfet pairs in series above two nfet stacks; output at (x + 240, y)"""
        wn, wp = size
        (a0, b0), (a1, b1) = pairs
        # upper pfet pair on vdd, lower pair on the middle node
        for i, net in enumerate((a0, b0)):
            self.fet("p", x + 100 * i, y - 200, f"MP{name}{i}", wp, 0.15)
            self.label(x + 100 * i - 20, y - 200, net)
            self.label(x + 100 * i + 20, y - 230, "vdd", 1)
            self.label(x + 100 * i + 20, y - 200, "vdd", 1)
        for i, net in enumerate((a1, b1)):
            self.fet("p", x + 100 * i, y - 80, f"MP{name}{i + 2}", wp, 0.15)
            self.label(x + 100 * i - 20, y - 80, net)
            self.label(x + 100 * i + 20, y - 80, "vdd", 1)
        self.wire((x + 20, y - 170), (x + 20, y - 140), (x + 120, y - 140), (x + 120, y - 170))
        self.wire((x + 20, y - 140), (x + 20, y - 110))
        self.wire((x + 120, y - 140), (x + 120, y - 110))
        self.wire((x + 20, y - 50), (x + 20, y))
        self.wire((x + 120, y - 50), (x + 120, y))
        # nfet stacks
        for i, (first, second) in enumerate(pairs):
            sx = x + 100 * i
            self.fet("n", sx, y + 60, f"MN{name}{2 * i}", wn, 0.15)
            self.fet("n", sx, y + 140, f"MN{name}{2 * i + 1}", wn, 0.15)
            self.label(sx - 20, y + 60, first)
            self.label(sx - 20, y + 140, second)
            self.label(sx + 20, y + 60, "vss", 1)
            self.label(sx + 20, y + 140, "vss", 1)
            self.label(sx + 20, y + 170, "vss", 1)
            self.wire((sx + 20, y + 90), (sx + 20, y + 110))
            self.wire((sx + 20, y), (sx + 20, y + 30))
        out = (x + 240, y)
        self.wire((x + 20, y), (x + 120, y), out)
        return out

    def switch(self, x, y, name, tap, level, select):
        """tap at the top, output at (x + 140, y + 50); returns the output"""
        has_n, has_p = tap <= PMOS_BOTTOM - 2, tap >= NMOS_TOP + 2
        out = (x + 140, y + 50)
        self.label(x + 80, y - 50, f"tap{tap}")
        self.wire((x + 80, y - 50), (x + 80, y - 30))
        if has_n:
            self.fet("n", x, y, f"MN{name}", *NMOS_SWITCH, lvt=True, nf=2, upside_down=True)
            self.label(x - 20, y, f"sel{select}")
            self.label(x + 20, y, "vss", 1)
            self.wire((x + 20, y - 30), (x + 80, y - 30))
            self.wire((x + 20, y + 30), (x + 20, y + 50), out)
        if has_p:
            self.fet("p", x + 120, y, f"MP{name}", *PMOS_SWITCH, lvt=True, nf=2)
            self.label(x + 100, y, f"selb{select}")
            self.label(x + 140, y, "vdd", 1)
            self.wire((x + 80, y - 30), (x + 140, y - 30))
            self.wire((x + 140, y + 30), out)
        self.text(x - 60, y + 70, level)
        return out


def level_note(tap):
    volts = 0.5 + 0.025 * tap
    if tap <= NMOS_TOP:
        return f"{volts:.3f} v: nfet alone"
    if tap >= PMOS_BOTTOM:
        return f"{volts:.3f} v: pfet alone"
    return f"{volts:.3f} v: lvt gate near mid rail"


def draw():
    sheet = Sheet()
    for net in ("vdd", "vss"):
        sheet.pin("iopin", net)
    for net in [f"t{k}" for k in BITS] + ["ovr", "ovrb", "ovp", "ovnb"] + [f"tap{2 * k}" for k in range(1, 16)]:
        sheet.pin("ipin", net)
    for net in ("dacp", "dacn"):
        sheet.pin("opin", net)

    # forced code
    sheet.text(0, -500, "forced code while ovr is high: t1 to t6 high, t7 unless ovn, t8 with ovp, t9 to t14 low")
    sheet.text(0, -460, f"each t pin sees one gate input, nfet {FIRST_GATE[0]} um and pfet {FIRST_GATE[1]} um")
    for row, k in enumerate(BITS):
        y = 600 * row
        if k <= 6:
            out = sheet.nor(0, y, f"F{k}_", [f"t{k}", "ovr"], FIRST_GATE)
        elif k >= 9:
            out = sheet.nand(0, y, f"F{k}_", [f"t{k}", "ovrb"], FIRST_GATE)
        else:
            forced = "ovnb" if k == 7 else "ovp"
            out = sheet.aoi22(0, y, f"F{k}_", [(f"t{k}", "ovrb"), (forced, "ovr")], FIRST_GATE)
        sheet.text(-40, y + 200, "minimum: t pin load")
        sheet.wire(out, (340, y))
        bit = sheet.inverter(400, y, f"B{k}", BIT_DRIVE)
        sheet.text(360, y + 120, "drives up to 8 decoder gates")
        sheet.wire(bit, (540, y))
        sheet.label(540, y, f"g{k}", 1)
        bar = sheet.inverter(600, y, f"BB{k}", BIT_DRIVE)
        sheet.label(bar[0], bar[1], f"gb{k}", 1)

    # decoder, one select a leaf
    sheet.text(1200, -500, "one select high for any code, bubbles included: t8, then t4 or t12, then t2 to t14, then the odd bit")
    for leaf in LEAVES:
        y = 600 * leaf
        nets = [f"g{bit}" if high else f"gb{bit}" for bit, high in literals(leaf)]
        out = sheet.nand(1200, y, f"D{leaf}_", nets, DECODE_GATE)
        sheet.text(1160, y + 60 + 80 * len(nets), "small: one input a bit")
        sheet.wire(out, (1740, y))
        sel = sheet.inverter(1800, y, f"S{leaf}", SELECT_DRIVE)
        sheet.text(1760, y + 120, "two switch gates each")
        sheet.wire(sel, (1940, y))
        sheet.label(1940, y, f"sel{leaf}", 1)
        selb = sheet.inverter(2000, y, f"SB{leaf}", SELECT_BAR_DRIVE)
        sheet.label(selb[0], selb[1], f"selb{leaf}", 1)

    # tap switches, one column a side
    sheet.text(2600, -500, "dacp: tap 16 + 2d")
    sheet.text(3200, -500, "dacn: tap 16 - 2d")
    sheet.text(2600, -460, "16 um nfet and 48 um pfet, nf 2 with the drain on the bus: its junction is")
    sheet.text(2600, -430, "half the load that the off switches put on the bus, and on-resistance")
    sheet.text(2600, -400, "100 to 280 ohm at ss 0 c, against up to 500 ohm of string behind a tap")
    for side, x in (("p", 2600), ("n", 3200)):
        bus = x + 300
        joints = []
        for leaf in LEAVES:
            tap = tap_of(side, leaf)
            y = 600 * leaf
            out = sheet.switch(x, y, f"{side}{tap}", tap, level_note(tap), leaf)
            sheet.wire(out, (bus, out[1]))
            joints.append((bus, out[1]))
        end = (bus, 600 * len(LEAVES))
        sheet.wire(*joints, end)
        sheet.label(end[0], end[1], f"dac{side}", 1)
        sheet.lines.append(CAP.format(x=bus + 100, y=end[1] + 30, name=f"Cw{side}", value=WIRE_LOAD))
        sheet.wire(end, (bus + 100, end[1]))
        sheet.label(bus + 100, end[1] + 60, "vss", 1)
        sheet.text(bus + 140, end[1] + 60, "wire load estimate")
    return HEADER + "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/sha_dac.sch"
    with open(path, "w") as out:
        out.write(draw())
