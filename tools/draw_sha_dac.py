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
NAME = "C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{n} lab={net}}}"
PIN = "C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}"
WIRE = "N {x1} {y1} {x2} {y2} {{}}"
TEXT = "T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"
CAP = "C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}"

ROW = 600
LEFT = -300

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


class Rail:
    """a supply line across one section of a row; its left end carries a label"""

    def __init__(self, net, y, left):
        self.net, self.y, self.left, self.taps = net, y, left, {left}


class Sheet:
    def __init__(self):
        self.lines, self.wires, self.points, self.rails = [], [], [], []
        self.pins, self.labels = {}, 0

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2
            self.wires.append((x1, y1, x2, y2))
            self.points += [(x1, y1), (x2, y2)]

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(LABEL.format(x=x, y=y, n=self.labels, net=net, flip=flip))
        self.points.append((x, y))

    def name(self, x, y, net):
        self.labels += 1
        self.lines.append(NAME.format(x=x, y=y, n=self.labels, net=net))
        self.points.append((x, y))

    def pin(self, kind, x, y, net):
        self.pins[net] = (kind, x, y)
        self.points.append((x, y))

    def text(self, x, y, text):
        self.lines.append(TEXT.format(x=x, y=y, text=text))

    def supply(self, top, bottom, left):
        rails = Rail("vdd", top, left), Rail("vss", bottom, left)
        self.rails += rails
        return rails

    def fet(self, kind, x, y, name, w, l, lvt=False, nf=1, upside_down=False):
        """returns the pins as a dict; upside down puts an nfet's source on top"""
        model = f"{kind}fet_01v8" + ("_lvt" if lvt else "")
        rot, flip = (2, 1) if upside_down else (0, 0)
        self.lines.append(FET.format(model=model, x=x, y=y, rot=rot, flip=flip, name=name, w=w, l=l, nf=nf))
        upper, lower = (x + 20, y - 30), (x + 20, y + 30)
        if (kind == "n") == upside_down:
            pins = {"S": upper, "D": lower}
        else:
            pins = {"D": upper, "S": lower}
        pins.update(G=(x - 20, y), B=(x + 20, y))
        self.points += list(pins.values())
        return pins

    def tie(self, point, rail):
        """source onto its rail"""
        if point[1] != rail.y:
            self.wire(point, (point[0], rail.y))
        rail.taps.add(point[0])

    def bulk(self, rail, *pins):
        """bulk pins of one column joined by a spine 30 to their right"""
        x = pins[0][0] + 30
        for pin in pins:
            self.wire(pin, (x, pin[1]))
        self.wire(*[(x, y) for y in sorted({y for _, y in pins} | {rail.y})])
        rail.taps.add(x)

    def inverter(self, rails, x, y, name, size):
        """input at (x - 20, y), output at (x + 20, y)"""
        top, bottom = rails
        wn, wp = size
        p = self.fet("p", x, y - 60, f"MP{name}", wp, 0.15)
        n = self.fet("n", x, y + 60, f"MN{name}", wn, 0.15)
        self.wire(p["G"], (x - 20, y), n["G"])
        self.wire(p["D"], (x + 20, y), n["D"])
        self.tie(p["S"], top)
        self.tie(n["S"], bottom)
        self.bulk(top, p["B"])
        self.bulk(bottom, n["B"])
        return (x - 20, y), (x + 20, y)

    def nand(self, rails, x, y, name, inputs, size):
        """parallel pfets above a series nfet stack; the first input is wired, the others labelled"""
        top, bottom = rails
        wn, wp = size
        out = (x + 20 + 140 * (len(inputs) - 1), y)
        for i, net in enumerate(inputs):
            p = self.fet("p", x + 140 * i, y - 60, f"MP{name}{i}", wp, 0.15)
            self.wire(p["D"], (p["D"][0], y))
            self.tie(p["S"], top)
            self.bulk(top, p["B"])
            if i:
                self.label(*p["G"], net)
        self.wire(*[(x + 20 + 140 * i, y) for i in range(len(inputs))])
        stack, bulks = (x + 20, y), []
        for i, net in enumerate(inputs):
            n = self.fet("n", x, y + 60 + 80 * i, f"MN{name}{i}", wn, 0.15)
            self.wire(stack, n["D"])
            stack = n["S"]
            bulks.append(n["B"])
            if i:
                self.label(*n["G"], net)
            else:
                self.wire((x - 20, y - 60), (x - 20, y), n["G"])
        self.tie(stack, bottom)
        self.bulk(bottom, *bulks)
        return (x - 20, y), out

    def nor(self, rails, x, y, name, inputs, size):
        """series pfets above parallel nfets; the first input comes in at (x - 80, y)"""
        top, bottom = rails
        wn, wp = size
        first, second = inputs
        upper = self.fet("p", x, y - 190, f"MP{name}0", wp, 0.15)
        lower = self.fet("p", x, y - 110, f"MP{name}1", wp, 0.15)
        left = self.fet("n", x, y + 60, f"MN{name}0", wn, 0.15)
        right = self.fet("n", x + 140, y + 60, f"MN{name}1", wn, 0.15)
        self.tie(upper["S"], top)
        self.wire(upper["D"], lower["S"])
        self.wire(lower["D"], (x + 20, y), left["D"])
        self.wire((x + 20, y), (x + 160, y), right["D"])
        self.tie(left["S"], bottom)
        self.tie(right["S"], bottom)
        self.bulk(top, upper["B"], lower["B"])
        self.bulk(bottom, left["B"])
        self.bulk(bottom, right["B"])
        self.wire(upper["G"], (x - 80, y - 190), (x - 80, y), (x - 80, y + 60), left["G"])
        self.label(*lower["G"], second)
        self.label(*right["G"], second)
        return (x - 80, y), (x + 160, y)

    def aoi22(self, rails, x, y, name, pairs, size):
        """not (a0 b0 + a1 b1): two parallel pfet pairs in series above two nfet stacks"""
        top, bottom = rails
        wn, wp = size
        (a0, b0), (a1, b1) = pairs
        upper = [self.fet("p", x + 160 * i, y - 200, f"MP{name}{i}", wp, 0.15) for i in range(2)]
        lower = [self.fet("p", x + 160 * i, y - 80, f"MP{name}{i + 2}", wp, 0.15) for i in range(2)]
        stacks = [(self.fet("n", x + 160 * i, y + 60, f"MN{name}{2 * i}", wn, 0.15),
                   self.fet("n", x + 160 * i, y + 140, f"MN{name}{2 * i + 1}", wn, 0.15)) for i in range(2)]
        for i, sx in enumerate((x + 20, x + 180)):
            self.tie(upper[i]["S"], top)
            self.wire(upper[i]["D"], (sx, y - 140), lower[i]["S"])
            self.wire(lower[i]["D"], (sx, y), stacks[i][0]["D"])
            self.wire(stacks[i][0]["S"], stacks[i][1]["D"])
            self.tie(stacks[i][1]["S"], bottom)
            self.bulk(bottom, stacks[i][0]["B"], stacks[i][1]["B"])
        self.wire((x + 20, y - 140), (x + 180, y - 140))
        self.wire((x + 20, y), (x + 180, y))
        self.bulk(top, upper[0]["B"])
        self.bulk(top, upper[1]["B"], lower[1]["B"])
        # the inner pfet's bulk spine would cross the middle node, so it takes a label
        self.wire(lower[0]["B"], (x + 50, y - 80))
        self.label(x + 50, y - 80, "vdd", 1)
        self.wire(upper[0]["G"], (x - 80, y - 200), (x - 80, y), (x - 80, y + 60), stacks[0][0]["G"])
        self.label(*upper[1]["G"], b0)
        self.label(*stacks[0][1]["G"], b0)
        self.label(*lower[0]["G"], a1)
        self.label(*stacks[1][0]["G"], a1)
        self.label(*lower[1]["G"], b1)
        self.label(*stacks[1][1]["G"], b1)
        return (x - 80, y), (x + 180, y)

    def switch(self, x, y, name, tap, level, select):
        """tap at the top, its port in the column that meets it first; output at (x + 140, y + 50)"""
        has_n, has_p = tap <= PMOS_BOTTOM - 2, tap >= NMOS_TOP + 2
        out = (x + 140, y + 50)
        if f"tap{tap}" in self.pins:
            self.label(x + 80, y - 50, f"tap{tap}")
        else:
            self.pin("ipin", x + 80, y - 50, f"tap{tap}")
        self.wire((x + 80, y - 50), (x + 80, y - 30))
        if has_n:
            n = self.fet("n", x, y, f"MN{name}", *NMOS_SWITCH, lvt=True, nf=2, upside_down=True)
            self.label(*n["G"], f"sel{select}")
            self.label(*n["B"], "vss", 1)
            self.wire(n["S"], (x + 80, y - 30))
            self.wire(n["D"], (x + 20, y + 50), out)
        if has_p:
            p = self.fet("p", x + 120, y, f"MP{name}", *PMOS_SWITCH, lvt=True, nf=2)
            self.label(*p["G"], f"selb{select}")
            self.label(*p["B"], "vdd", 1)
            self.wire((x + 80, y - 30), p["S"])
            self.wire(p["D"], out)
        self.text(x - 60, y + 70, level)
        return out

    def finish(self, order):
        for rail in self.rails:
            self.wire(*[(x, rail.y) for x in sorted(rail.taps)])
            self.label(rail.left, rail.y, rail.net)

        # xschem joins wires only at their ends, so no point may sit inside a wire
        ends = set(self.points)
        for x1, y1, x2, y2 in self.wires:
            for x, y in ends:
                inside_x = x1 == x2 == x and min(y1, y2) < y < max(y1, y2)
                inside_y = y1 == y2 == y and min(x1, x2) < x < max(x1, x2)
                assert not (inside_x or inside_y), f"({x}, {y}) inside wire {x1} {y1} {x2} {y2}"

        pins = [PIN.format(kind=self.pins[net][0], x=self.pins[net][1], y=self.pins[net][2], n=i + 1, net=net)
                for i, net in enumerate(order)]
        assert len(pins) == len(self.pins)
        wires = [WIRE.format(x1=x1, y1=y1, x2=x2, y2=y2) for x1, y1, x2, y2 in self.wires]
        return HEADER + "\n".join(pins + wires + self.lines) + "\n"


def level_note(tap):
    volts = 0.5 + 0.025 * tap
    if tap <= NMOS_TOP:
        return f"{volts:.3f} v: nfet alone"
    if tap >= PMOS_BOTTOM:
        return f"{volts:.3f} v: pfet alone"
    return f"{volts:.3f} v: lvt gate near mid rail"




def draw():
    sheet = Sheet()
    controls = ["ovr", "ovrb", "ovp", "ovnb"]
    for i, net in enumerate(["vdd", "vss"] + controls):
        sheet.pin("iopin" if i < 2 else "ipin", LEFT, -560 + 40 * i, net)

    # forced code
    sheet.text(0, -560, "forced code while ovr is high: t1 to t6 high, t7 unless ovn, t8 with ovp, t9 to t14 low")
    sheet.text(0, -520, f"each t pin sees one gate input, nfet {FIRST_GATE[0]} um and pfet {FIRST_GATE[1]} um")
    for row, k in enumerate(BITS):
        y = ROW * row
        if k <= 6:
            rails = sheet.supply(y - 220, y + 90, -100)
            gate, out = sheet.nor(rails, 0, y, f"F{k}_", [f"t{k}", "ovr"], FIRST_GATE)
        elif k >= 9:
            rails = sheet.supply(y - 90, y + 170, -100)
            gate, out = sheet.nand(rails, 0, y, f"F{k}_", [f"t{k}", "ovrb"], FIRST_GATE)
        else:
            forced = "ovnb" if k == 7 else "ovp"
            rails = sheet.supply(y - 230, y + 170, -100)
            gate, out = sheet.aoi22(rails, 0, y, f"F{k}_", [(f"t{k}", "ovrb"), (forced, "ovr")], FIRST_GATE)
        sheet.pin("ipin", LEFT, y, f"t{k}")
        sheet.wire((LEFT, y), gate)
        sheet.text(-40, y + 220, "minimum: t pin load")
        first, bit = sheet.inverter(rails, 400, y, f"B{k}", BIT_DRIVE)
        sheet.wire(out, first)
        sheet.text(360, y + 120, "drives up to 8 decoder gates")
        second, bar = sheet.inverter(rails, 600, y, f"BB{k}", BIT_DRIVE)
        sheet.wire(bit, (500, y), second)
        sheet.name(500, y, f"g{k}")
        sheet.wire(bar, (680, y))
        sheet.label(680, y, f"gb{k}", 1)

    # decoder, one select a leaf
    sheet.text(1200, -560, "one select high for any code, bubbles included: t8, then t4 or t12, then t2 to t14, then the odd bit")
    for leaf in LEAVES:
        y = ROW * leaf
        nets = [f"g{bit}" if high else f"gb{bit}" for bit, high in literals(leaf)]
        rails = sheet.supply(y - 90, y + 60 + 80 * len(nets) - 50, 1100)
        gate, out = sheet.nand(rails, 1200, y, f"D{leaf}_", nets, DECODE_GATE)
        sheet.wire((gate[0] - 40, y), gate)
        sheet.label(gate[0] - 40, y, nets[0])
        sheet.text(1240, y + 60 + 80 * len(nets), "small: one input a bit")
        first, select = sheet.inverter(rails, 1800, y, f"S{leaf}", SELECT_DRIVE)
        sheet.wire(out, first)
        sheet.text(1760, y + 120, "two switch gates each")
        second, bar = sheet.inverter(rails, 2000, y, f"SB{leaf}", SELECT_BAR_DRIVE)
        sheet.wire(select, (1900, y), second)
        sheet.name(1900, y, f"sel{leaf}")
        sheet.wire(bar, (2080, y))
        sheet.label(2080, y, f"selb{leaf}", 1)

    # tap switches, one column a side
    sheet.text(2600, -560, "dacp: tap 16 + 2d")
    sheet.text(3200, -560, "dacn: tap 16 - 2d")
    sheet.text(2600, -520, "16 um nfet and 48 um pfet, nf 2 with the drain on the bus: its junction is")
    sheet.text(2600, -490, "half the load that the off switches put on the bus, and on-resistance")
    sheet.text(2600, -460, "100 to 280 ohm at ss 0 c, against up to 500 ohm of string behind a tap")
    for side, x in (("p", 2600), ("n", 3200)):
        bus = x + 300
        joints = []
        for leaf in LEAVES:
            tap = tap_of(side, leaf)
            y = ROW * leaf
            out = sheet.switch(x, y, f"{side}{tap}", tap, level_note(tap), leaf)
            sheet.wire(out, (bus, out[1]))
            joints.append((bus, out[1]))
        end = (bus, ROW * len(LEAVES))
        sheet.wire(*joints, end, (bus + 100, end[1]), (bus + 200, end[1]))
        sheet.pin("opin", bus + 200, end[1], f"dac{side}")
        sheet.lines.append(CAP.format(x=bus + 100, y=end[1] + 30, name=f"Cw{side}", value=WIRE_LOAD))
        sheet.points += [(bus + 100, end[1]), (bus + 100, end[1] + 60)]
        sheet.label(bus + 100, end[1] + 60, "vss", 1)
        sheet.text(bus + 140, end[1] + 60, "wire load estimate")

    order = ["vdd", "vss"] + [f"t{k}" for k in BITS] + controls + [f"tap{2 * k}" for k in range(1, 16)] + ["dacp", "dacn"]
    return sheet.finish(order)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/sha_dac.sch"
    with open(path, "w") as out:
        out.write(draw())
