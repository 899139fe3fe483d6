"""Wires, labels and pins of an xschem sheet written by a drawing script."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
LABEL = "C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n} lab={net}}}"
NAME = "C {{lab_wire.sym}} {x} {y} 0 0 {{name=l{n} lab={net}}}"
PIN = "C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}"
WIRE = "N {x1} {y1} {x2} {y2} {{}}"
TEXT = "T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"
CAP = "C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}"


class Rail:
    """a supply line tapped by each device; its left end carries a label or a port"""

    def __init__(self, net, y, left, port=False):
        self.net, self.y, self.left, self.port = net, y, left, port
        self.taps = {left}

    def tap(self, *xs):
        self.taps.update(xs)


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
        self.lines.append(LABEL.format(x=x, y=y, flip=flip, n=self.labels, net=net))
        self.points.append((x, y))

    def name(self, x, y, net):
        self.labels += 1
        self.lines.append(NAME.format(x=x, y=y, n=self.labels, net=net))
        self.points.append((x, y))

    def pin(self, kind, x, y, net):
        self.pins[net] = (kind, x, y)
        self.points.append((x, y))

    def text(self, x, y, text):
        self.lines.append(TEXT.format(text=text, x=x, y=y))

    def rail(self, net, y, left, port=False):
        rail = Rail(net, y, left, port)
        self.rails.append(rail)
        return rail

    def finish(self, order):
        for rail in self.rails:
            self.wire(*[(x, rail.y) for x in sorted(rail.taps)])
            if rail.port:
                self.pin("iopin", rail.left, rail.y, rail.net)
            else:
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
        assert len(pins) == len(self.pins), sorted(set(self.pins) - set(order))
        wires = [WIRE.format(x1=x1, y1=y1, x2=x2, y2=y2) for x1, y1, x2, y2 in self.wires]
        return HEADER + "\n".join(pins + wires + self.lines) + "\n"
