import os

from schematic import HEADER, PINS, Schematic

NFET = "nfet_01v8"
PFET = "pfet_01v8"
DELAY_L = 1.2

# drawing grid
PITCH = 550
BODY = 110
RAIL = 200
UPPER = 0
LOWER = 800
LOOP = 230
BUS = {"clki": 260, "clkb": 300}


class Drawing:
    def __init__(self, name, ports):
        # Schematic supplies the device attribute strings and the name checks
        self.parts = Schematic(name, ports)
        self.items = []
        self.labels = 0
        self.ports = 0
        self.taps = {}

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.items.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n")

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = 1 if right else 0
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}\n")

    def port(self, x, y, net, left=False):
        self.ports += 1
        flip = 1 if left else 0
        self.items.append(f"C {{iopin.sym}} {x} {y} 0 {flip} {{name=p{self.ports} lab={net}}}\n")

    def text(self, x, y, words, size=0.2):
        words = words.replace("{", "(").replace("}", ")")
        self.items.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}\n")

    def mos(self, kind, name, x, y, nets, w, l, note):
        model = NFET if kind == "nfet" else PFET
        getattr(self.parts, kind)(name, nets["d"], nets["g"], nets["s"], nets["b"], w, l, note, model=model)
        attributes = self.parts.devices[-1][3]
        self.items.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} {attributes}}}\n")
        self.text(x + BODY + 15, y - 12, note)
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in PINS[kind].items()}

    def capacitor(self, name, x, y, net, value, note):
        # turned on its side: plate p at (x, y) on the net, plate m at (x + 60, y)
        self.parts.wire_load(name, net, "vss", value, note)
        attributes = self.parts.devices[-1][3]
        self.items.append(f"C {{capa.sym}} {x + 30} {y} 3 0 {{name={name} {attributes}}}\n")
        self.text(x + 20, y + 25, note)
        return (x + 60, y)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "".join(self.items))


def bodies(sheet, x, y, pins, net, rail):
    # body stubs to a line right of the column, which runs on to the rail
    heights = sorted((pin["b"][1] for pin in pins), key=lambda h: abs(h - rail), reverse=True)
    for pin in pins:
        sheet.wire(net, pin["b"], (x + BODY, pin["b"][1]))
    sheet.wire(net, *[(x + BODY, h) for h in heights], (x + BODY, rail))


def inverter(sheet, tag, x, y, a, z, wn, wp, l, note_n, note_p):
    p = sheet.mos("pfet", f"M{tag}P", x, y - 45, {"d": z, "g": a, "s": "vdd", "b": "vdd"}, wp, l, note_p)
    n = sheet.mos("nfet", f"M{tag}N", x, y + 45, {"d": z, "g": a, "s": "vss", "b": "vss"}, wn, l, note_n)
    sheet.wire(a, p["g"], (x - 20, y), n["g"])
    sheet.wire(z, p["d"], (x + 20, y), n["d"])
    sheet.wire("vdd", p["s"], (x + 20, y - RAIL))
    sheet.wire("vss", n["s"], (x + 20, y + RAIL))
    bodies(sheet, x, y, [p], "vdd", y - RAIL)
    bodies(sheet, x, y, [n], "vss", y + RAIL)
    return (x - 20, y), (x + 20, y)


def clocked_inverter(sheet, tag, x, y, a, z, clock_p, clock_n, wn, wp, notes):
    # clock devices next to the rails, data devices next to the output
    top, bottom = f"{tag}_p", f"{tag}_n"
    p1 = sheet.mos("pfet", f"M{tag}P1", x, y - 135, {"d": top, "g": clock_p, "s": "vdd", "b": "vdd"}, wp, 0.15, notes[0])
    p2 = sheet.mos("pfet", f"M{tag}P2", x, y - 45, {"d": z, "g": a, "s": top, "b": "vdd"}, wp, 0.15, notes[1])
    n2 = sheet.mos("nfet", f"M{tag}N2", x, y + 45, {"d": z, "g": a, "s": bottom, "b": "vss"}, wn, 0.15, notes[2])
    n1 = sheet.mos("nfet", f"M{tag}N1", x, y + 135, {"d": bottom, "g": clock_n, "s": "vss", "b": "vss"}, wn, 0.15, notes[3])
    sheet.wire(a, p2["g"], (x - 20, y), n2["g"])
    sheet.wire(z, p2["d"], (x + 20, y), n2["d"])
    sheet.wire(top, p1["d"], p2["s"])
    sheet.wire(bottom, n2["s"], n1["d"])
    sheet.wire("vdd", p1["s"], (x + 20, y - RAIL))
    sheet.wire("vss", n1["s"], (x + 20, y + RAIL))
    sheet.wire(clock_p, p1["g"], (x - 20, y - BUS[clock_p]))
    sheet.wire(clock_n, n1["g"], (x - 20, y + BUS[clock_n]))
    for bus in ((clock_p, -1), (clock_n, 1)):
        sheet.taps[bus] = max(sheet.taps.get(bus, x - 20), x - 20)
    bodies(sheet, x, y, [p1, p2], "vdd", y - RAIL)
    bodies(sheet, x, y, [n1, n2], "vss", y + RAIL)
    return (x - 20, y), (x + 20, y)


def nor(sheet, tag, x, y, a, b, z, notes):
    # second nmos one column to the right, b arrives by label
    x2 = x + PITCH
    middle = f"{tag}_x"
    pa = sheet.mos("pfet", f"M{tag}PA", x, y - 135, {"d": middle, "g": b, "s": "vdd", "b": "vdd"}, 1, 0.15, notes[0])
    pb = sheet.mos("pfet", f"M{tag}PB", x, y - 45, {"d": z, "g": a, "s": middle, "b": "vdd"}, 1, 0.15, notes[1])
    na = sheet.mos("nfet", f"M{tag}NA", x, y + 45, {"d": z, "g": a, "s": "vss", "b": "vss"}, 0.42, 0.15, notes[2])
    nb = sheet.mos("nfet", f"M{tag}NB", x2, y + 45, {"d": z, "g": b, "s": "vss", "b": "vss"}, 0.42, 0.15, notes[3])
    sheet.wire(a, pb["g"], (x - 20, y), na["g"])
    sheet.wire(z, pb["d"], (x + 20, y), na["d"])
    sheet.wire(z, (x + 20, y), (x2 + 20, y), nb["d"])
    sheet.wire(middle, pa["d"], pb["s"])
    sheet.wire("vdd", pa["s"], (x + 20, y - RAIL))
    sheet.wire("vss", na["s"], (x + 20, y + RAIL))
    sheet.wire("vss", nb["s"], (x2 + 20, y + RAIL))
    sheet.wire(b, pa["g"], (x - 50, y - 135))
    sheet.label(x - 50, y - 135, b)
    sheet.wire(b, nb["g"], (x2 - 50, y + 45))
    sheet.label(x2 - 50, y + 45, b)
    bodies(sheet, x, y, [pa, pb], "vdd", y - RAIL)
    bodies(sheet, x, y, [na], "vss", y + RAIL)
    bodies(sheet, x2, y, [nb], "vss", y + RAIL)
    return (x - 20, y), (x2 + 20, y)


def branch(sheet, side, y, a, feedback, phase):
    # nor, delay pair and output buffer, columns 8 to 13
    x = [column * PITCH for column in range(8, 14)]
    nor_in, nor_out = nor(sheet, f"NR{side}", x[0], y, a, feedback, f"n{side}", (
        "series pair, rises in 0.15 ns",
        "series pair, rises in 0.15 ns",
        "minimum, falls in 0.1 ns",
        f"minimum, as MNR{side}NA",
    ))
    delay_in, delay_mid = inverter(sheet, f"DL{side}A", x[2], y, f"n{side}", f"d{side}a", 0.42, 0.42, DELAY_L,
                                   "L 1.2 for about 0.3 ns of fall", "L 1.2 for about 0.6 ns of rise")
    sheet.wire(f"n{side}", nor_out, delay_in)
    _, delay_out = inverter(sheet, f"DL{side}B", x[3], y, f"d{side}a", f"d{side}b", 0.42, 0.42, DELAY_L,
                            "L 1.2 for about 0.3 ns of fall", "L 1.2 for about 0.6 ns of rise")
    sheet.wire(f"d{side}a", delay_mid, (x[3] - 20, y))
    _, buffer_mid = inverter(sheet, f"BF{side}A", x[4], y, f"d{side}b", f"b{side}", 0.42, 0.84, 0.15,
                             "minimum, tapers to the output stage", "twice the nmos for equal edges")
    sheet.wire(f"d{side}b", delay_out, (x[4] - 20, y))
    _, buffer_out = inverter(sheet, f"BF{side}B", x[5], y, f"b{side}", phase, 0.75, 1.5, 0.15,
                             "drives 30 fF, 0.3 ns fall", "drives 30 fF, 0.2 ns rise")
    sheet.wire(f"b{side}", buffer_mid, (x[5] - 20, y))
    sheet.wire(phase, buffer_out, (x[5] + 250, y))
    sheet.port(x[5] + 250, y, phase)
    return nor_in


sheet = Drawing("chopper_clock", ["clk", "ph1", "ph2", "vdd", "vss"])
x = [column * PITCH for column in range(14)]
y = UPPER
left = -200
right = x[13] + 200

# clock buffer
clk_in, clkb = inverter(sheet, "CK1", x[0], y, "clk", "clkb", 0.42, 0.84, 0.15,
                        "minimum, about 2 fF on the clk port", "drives clkb, about 10 fF, in 60 ps")
sheet.wire("clk", (left, y), clk_in)
sheet.port(left, y, "clk", left=True)
clkb_in, clki = inverter(sheet, "CK2", x[1], y, "clkb", "clki", 0.42, 0.84, 0.15,
                         "drives clki, about 8 fF, in 50 ps", "twice the nmos for equal edges")
sheet.wire("clkb", clkb, clkb_in)
clkb_tap = x[1] - 140
clki_tap = x[2] - 180
sheet.wire("clkb", (clkb_tap, y - BUS["clkb"]), (clkb_tap, y), (clkb_tap, y + BUS["clkb"]))
sheet.wire("clki", clki, (clki_tap, y))
sheet.wire("clki", (clki_tap, y - BUS["clki"]), (clki_tap, y), (clki_tap, y + BUS["clki"]))
vss_end = sheet.capacitor("CW_clkb", clkb_tap, y + 130, "clkb", "3f", "estimated wire")
sheet.wire("vss", vss_end, (vss_end[0], y + RAIL))
vss_end = sheet.capacitor("CW_clki", clki_tap, y + 130, "clki", "3f", "estimated wire")
sheet.wire("vss", vss_end, (vss_end[0], y + RAIL))

# master latch, open while clk is low
master_in, m = clocked_inverter(sheet, "MI", x[2], y, "qb", "m", "clki", "clkb", 0.5, 1, (
    "series pair writes m, about 7 fF, in 0.2 ns",
    "series pair writes m, about 7 fF, in 0.2 ns",
    "half the pmos width",
    "half the pmos width",
))
sheet.wire("qb", (master_in[0] - 60, y), master_in)
sheet.label(master_in[0] - 60, y, "qb")
mb_in, mb = inverter(sheet, "MB", x[3], y, "m", "mb", 0.42, 0.84, 0.15,
                     "minimum, drives the keeper only", "twice the nmos")
sheet.wire("m", m, mb_in)
keep_in, keep_out = clocked_inverter(sheet, "MF", x[4], y, "mb", "m", "clkb", "clki", 0.42, 0.42, (
    "minimum keeper, holds m while clk is high",
    "minimum keeper, holds m while clk is high",
    "minimum keeper",
    "minimum keeper",
))
sheet.wire("mb", mb, keep_in)

# slave latch, open while clk is high
# it reads m rather than mb, so s takes the value qb had before the rising edge
slave_in, s = clocked_inverter(sheet, "SI", x[5], y, "m", "s", "clkb", "clki", 0.5, 1, (
    "series pair writes s, about 7 fF, in 0.2 ns",
    "series pair writes s, about 7 fF, in 0.2 ns",
    "half the pmos width",
    "half the pmos width",
))
sheet.wire("m", keep_out, slave_in)
m_left, m_right = x[3] - 140, x[5] - 140
sheet.wire("m", (m_left, y), (m_left, y - LOOP), (m_right, y - LOOP), (m_right, y))
qb_in, qb = inverter(sheet, "SB", x[6], y, "s", "qb", 0.42, 0.84, 0.15,
                     "minimum, qb (about 10 fF) lags s by 60 ps", "twice the nmos")
sheet.wire("s", s, qb_in)
hold_in, hold_out = clocked_inverter(sheet, "SF", x[7], y, "qb", "s", "clki", "clkb", 0.42, 0.42, (
    "minimum keeper, holds s while clk is low",
    "minimum keeper, holds s while clk is low",
    "minimum keeper",
    "minimum keeper",
))
sheet.wire("qb", qb, hold_in)

# clock buses, each ending at its last gate
for (net, side), last in sheet.taps.items():
    start = clki_tap if net == "clki" else clkb_tap
    sheet.wire(net, (start, y + side * BUS[net]), (last, y + side * BUS[net]))

# ph1 branch
nor1_in = branch(sheet, "1", y, "s", "ph2", "ph1")
sheet.wire("s", hold_out, nor1_in)
s_left, s_right = x[6] - 140, x[8] - 140
sheet.wire("s", (s_left, y), (s_left, y - LOOP), (s_right, y - LOOP), (s_right, y))

# ph2 branch, driven by qb
nor2_in = branch(sheet, "2", LOWER, "qb", "ph1", "ph2")
qb_tap = x[7] - 140
sheet.wire("qb", (qb_tap, y), (qb_tap, LOWER), nor2_in)
sheet.label(qb_tap, LOWER, "qb")
vss_end = sheet.capacitor("CW_qb", qb_tap, LOWER - 100, "qb", "2f", "estimated wire")
sheet.wire("vss", vss_end, (vss_end[0] + 20, LOWER - 100))
sheet.label(vss_end[0] + 20, LOWER - 100, "vss", right=True)

# rails
sheet.wire("vdd", (left, y - RAIL), (right, y - RAIL))
sheet.wire("vss", (left, y + RAIL), (right, y + RAIL))
sheet.port(left, y - RAIL, "vdd", left=True)
sheet.port(left, y + RAIL, "vss", left=True)
lower_left = x[8] - 200
sheet.wire("vdd", (lower_left, LOWER - RAIL), (right, LOWER - RAIL))
sheet.wire("vss", (lower_left, LOWER + RAIL), (right, LOWER + RAIL))
sheet.label(lower_left, LOWER - RAIL, "vdd")
sheet.label(lower_left, LOWER + RAIL, "vss")

# group titles
for column, title in ((0, "clock buffer"), (2, "master latch, open while clk is low"),
                      (5, "slave latch, open while clk is high"), (8, "non-overlap nor pair"),
                      (10, "delay pair"), (12, "output buffer")):
    sheet.text(x[column] - 100, y - 400, title, size=0.4)
sheet.text(x[8] - 100, LOWER - 300, "ph2 side, driven by qb", size=0.4)

sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "chopper_clock.sch"))
