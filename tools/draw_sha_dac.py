#!/usr/bin/env python3
"""Writes xschem/sha_dac.sch: the override gates on the thermometer lines and the two tap trees.

The cell is regular, so it is drawn by this script rather than by hand;
edit the tables here and run it again (make sha_dac_sch).
"""
import sys

from xsheet import CAP, Sheet

FET = ("C {{sky130_fd_pr/{model}.sym}} {x} {y} {rot} {flip} "
       "{{name={name} W={w} L={l} nf=1 mult=1 model={model} spiceprefix=X}}")

# gate sizes (nfet W, pfet W) at L = 0.15 um
NOR_GATE = (2.0, 6.0)
NAND_GATE = (4.0, 4.0)
AOI_GATE = (4.0, 6.0)
INVERTER = (2.0, 4.0)

# tap switches by level: nfet up to tap 10, lvt nfet to tap 16, lvt pfet from tap 18
NFET_SWITCH = (6, 0.15)
PFET_SWITCH = (24, 0.35)
LVT_FROM = 12
PFET_FROM = 18
WIRE_LOAD = "10f"

LEFT = -400
ROW = 500
COLUMN = 200
BITS = range(1, 15)


def fet(sheet, kind, x, y, name, size, lvt=False, source_up=False):
    """returns the pins by place (top, bottom, G, B); pfets and flipped nfets have the source on top"""
    w, l = size
    model = f"{kind}fet_01v8" + ("_lvt" if lvt else "")
    rot, flip = (2, 1) if source_up and kind == "n" else (0, 0)
    sheet.lines.append(FET.format(model=model, x=x, y=y, rot=rot, flip=flip, name=name, w=w, l=l))
    pins = {"top": (x + 20, y - 30), "bottom": (x + 20, y + 30), "G": (x - 20, y), "B": (x + 20, y)}
    sheet.points += list(pins.values())
    sheet.label(*pins["B"], "vdd" if kind == "p" else "vss", 1)
    return pins


def gate_fet(sheet, kind, x, y, name, w):
    return fet(sheet, kind, x, y, name, (w, 0.15))


def to_rail(sheet, point, rail):
    sheet.wire(point, (point[0], rail.y))
    rail.tap(point[0])


def inverter(sheet, rails, x, y, name, size):
    wn, wp = size
    p = gate_fet(sheet, "p", x, y - 60, f"MP{name}", wp)
    n = gate_fet(sheet, "n", x, y + 60, f"MN{name}", wn)
    sheet.wire(p["G"], (x - 20, y), n["G"])
    sheet.wire(p["bottom"], (x + 20, y), n["top"])
    to_rail(sheet, p["top"], rails[0])
    to_rail(sheet, n["bottom"], rails[1])
    return (x - 20, y), (x + 20, y)


def nor(sheet, rails, x, y, name, other, size):
    """series pfets over parallel nfets; the first input is wired, the other labelled"""
    wn, wp = size
    upper = gate_fet(sheet, "p", x, y - 150, f"MP{name}0", wp)
    lower = gate_fet(sheet, "p", x, y - 70, f"MP{name}1", wp)
    left = gate_fet(sheet, "n", x, y + 60, f"MN{name}0", wn)
    right = gate_fet(sheet, "n", x + 140, y + 60, f"MN{name}1", wn)
    to_rail(sheet, upper["top"], rails[0])
    sheet.wire(upper["bottom"], lower["top"])
    sheet.wire(lower["bottom"], (x + 20, y), left["top"])
    sheet.wire((x + 20, y), (x + 160, y), right["top"])
    to_rail(sheet, left["bottom"], rails[1])
    to_rail(sheet, right["bottom"], rails[1])
    sheet.wire(upper["G"], (x - 80, y - 150), (x - 80, y), (x - 80, y + 60), left["G"])
    sheet.label(*lower["G"], other)
    sheet.label(*right["G"], other)
    return (x - 80, y), (x + 160, y)


def nand(sheet, rails, x, y, name, other, size):
    """parallel pfets over series nfets; the first input is wired, the other labelled"""
    wn, wp = size
    left = gate_fet(sheet, "p", x, y - 60, f"MP{name}0", wp)
    right = gate_fet(sheet, "p", x + 140, y - 60, f"MP{name}1", wp)
    upper = gate_fet(sheet, "n", x, y + 60, f"MN{name}0", wn)
    lower = gate_fet(sheet, "n", x, y + 140, f"MN{name}1", wn)
    to_rail(sheet, left["top"], rails[0])
    to_rail(sheet, right["top"], rails[0])
    sheet.wire(left["bottom"], (x + 20, y), upper["top"])
    sheet.wire((x + 20, y), (x + 160, y), right["bottom"])
    sheet.wire(upper["bottom"], lower["top"])
    to_rail(sheet, lower["bottom"], rails[1])
    sheet.wire(left["G"], (x - 80, y - 60), (x - 80, y), (x - 80, y + 60), upper["G"])
    sheet.label(*right["G"], other)
    sheet.label(*lower["G"], other)
    return (x - 80, y), (x + 160, y)


def aoi22(sheet, rails, x, y, name, b0, a1, b1, size):
    """not (a0 b0 + a1 b1): two parallel pfet pairs in series over two nfet stacks"""
    wn, wp = size
    upper = [gate_fet(sheet, "p", x + 160 * i, y - 200, f"MP{name}{i}", wp) for i in range(2)]
    lower = [gate_fet(sheet, "p", x + 160 * i, y - 80, f"MP{name}{i + 2}", wp) for i in range(2)]
    stacks = [(gate_fet(sheet, "n", x + 160 * i, y + 60, f"MN{name}{2 * i}", wn),
               gate_fet(sheet, "n", x + 160 * i, y + 140, f"MN{name}{2 * i + 1}", wn)) for i in range(2)]
    for i, sx in enumerate((x + 20, x + 180)):
        to_rail(sheet, upper[i]["top"], rails[0])
        sheet.wire(upper[i]["bottom"], (sx, y - 140), lower[i]["top"])
        sheet.wire(lower[i]["bottom"], (sx, y), stacks[i][0]["top"])
        sheet.wire(stacks[i][0]["bottom"], stacks[i][1]["top"])
        to_rail(sheet, stacks[i][1]["bottom"], rails[1])
    sheet.wire((x + 20, y - 140), (x + 180, y - 140))
    sheet.wire((x + 20, y), (x + 180, y))
    sheet.wire(upper[0]["G"], (x - 80, y - 200), (x - 80, y), (x - 80, y + 60), stacks[0][0]["G"])
    for pins, net in ((upper[1], b0), (stacks[0][1], b0), (lower[0], a1), (stacks[1][0], a1),
                      (lower[1], b1), (stacks[1][1], b1)):
        sheet.label(*pins["G"], net)
    return (x - 80, y), (x + 180, y)


def switch_gate(kind, bit, high):
    """the line that turns a switch on when t(bit) is high (or low)"""
    return f"g{bit}" if (kind == "n") == high else f"gb{bit}"


def tree(side):
    """per tap: (tap, [(name, kind, lvt, bit, on when high)]), the tap-side switch first.
    dacp takes tap 16 + 2d and dacn tap 16 - 2d, where t(j) high and t(j + 1) low gives d = j - 7."""
    taps = []
    for j in range(15):
        tap = 2 * j + 2 if side == "p" else 30 - 2 * j
        kind = "p" if tap >= PFET_FROM else "n"
        lvt = kind == "p" or tap >= LVT_FROM
        literals = ([(j, True)] if j >= 1 else []) + ([(j + 1, False)] if j <= 13 else [])
        taps.append((tap, [(f"M{side}{tap}_{i + 1}", kind, lvt, bit, high) for i, (bit, high) in enumerate(literals)]))
    return taps


def draw():
    sheet = Sheet()
    controls = ["ovr", "ovrb", "ovp", "ovnb"]
    for i, net in enumerate(controls):
        sheet.pin("ipin", LEFT, -400 + 40 * i, net)

    # override gates
    sheet.text(-100, -520, "while ovr is high: t1 to t6 high, t7 unless ovn, t8 with ovp, t9 to t14 low")
    sheet.text(-100, -490, "first gate drives two switch gates of each tree, the inverter the other two")
    for k in BITS:
        y = ROW * k
        left = LEFT if k == 1 else -200
        rails = (sheet.rail("vdd", y - 240, left, port=k == 1), sheet.rail("vss", y + 200, left, port=k == 1))
        if k <= 6:
            gate, out = nor(sheet, rails, 0, y, f"F{k}_", "ovr", NOR_GATE)
        elif k >= 9:
            gate, out = nand(sheet, rails, 0, y, f"F{k}_", "ovrb", NAND_GATE)
        else:
            forced = "ovnb" if k == 7 else "ovp"
            gate, out = aoi22(sheet, rails, 0, y, f"F{k}_", "ovrb", "ovr", forced, AOI_GATE)
        sheet.pin("ipin", LEFT, y, f"t{k}")
        sheet.wire((LEFT, y), gate)
        first, bar = inverter(sheet, rails, 500, y, f"B{k}", INVERTER)
        sheet.wire(out, (400, y), first)
        sheet.name(400, y, f"gb{k}")
        sheet.wire(bar, (600, y))
        sheet.label(600, y, f"g{k}", 1)

    # tap trees
    sheet.text(1300, 7 * ROW - 400, "6 um nfet: taps up to 0.9 v, lvt from 0.8 v")
    sheet.text(1300, 7 * ROW - 370, "24 um lvt pfet: taps from 0.95 v")
    for index, side in enumerate("pn"):
        x0, y0 = 1300 + index * (15 * COLUMN + 400), 7 * ROW
        bus = []
        for column, (tap, switches) in enumerate(tree(side)):
            x = x0 + COLUMN * column
            top = (x + 20, y0 - 120)
            if side == "p":
                sheet.pin("ipin", *top, f"tap{tap}")
            else:
                sheet.label(*top, f"tap{tap}")
            node = top
            for row, (name, kind, lvt, bit, high) in enumerate(switches):
                y = y0 + 160 * row
                pins = fet(sheet, kind, x, y, name, PFET_SWITCH if kind == "p" else NFET_SWITCH, lvt, source_up=True)
                sheet.wire(node, pins["top"])
                sheet.label(*pins["G"], switch_gate(kind, bit, high))
                node = pins["bottom"]
                if row == 0 and len(switches) == 2:
                    sheet.wire(node, (x + 20, y + 60))
                    sheet.name(x + 20, y + 60, f"{side}{tap}")
                    node = (x + 20, y + 60)
            end = (x + 20, y0 + 300)
            sheet.wire(node, end)
            bus.append(end)
        out = (bus[-1][0] + 200, y0 + 300)
        cap = (bus[-1][0] + 100, y0 + 300)
        sheet.wire(*bus, cap, out)
        sheet.pin("opin", *out, f"dac{side}")
        sheet.lines.append(CAP.format(x=cap[0], y=cap[1] + 30, name=f"Cw{side}", value=WIRE_LOAD))
        sheet.points += [(cap[0], cap[1] + 60)]
        sheet.label(cap[0], cap[1] + 60, "vss", 1)
        sheet.text(cap[0] + 40, cap[1] + 60, "wire load estimate")

    order = (["vdd", "vss"] + [f"t{k}" for k in BITS] + controls + [f"tap{2 * k}" for k in range(1, 16)]
             + ["dacp", "dacn"])
    return sheet.finish(order)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "xschem/sha_dac.sch"
    with open(path, "w") as out:
        out.write(draw())
