HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols, in xschem units
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}

SYMBOLS = {
    "nfet": "sky130_fd_pr/{model}.sym",
    "pfet": "sky130_fd_pr/{model}.sym",
    "res": "sky130_fd_pr/res_high_po.sym",
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
    "cap": "capa.sym",
}

COLUMNS = 6
PITCH_X = 520
PITCH_Y = 200


def _num(value):
    return f"{value:.6g}"


class Schematic:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.devices = []
        self.labels = 0

    def _add(self, kind, name, nets, attributes, note):
        if any(device[1] == name for device in self.devices):
            raise ValueError(f"{self.name}: device {name} placed twice")
        self.devices.append((kind, name, nets, attributes, note))

    def _mos(self, kind, model, name, d, g, s, b, w, l, note):
        # single finger: drain and source each take a 0.29 um diffusion strip
        attributes = (
            f"L={_num(l)} W={_num(w)} nf=1 mult=1 "
            f"ad={_num(w * 0.29)} as={_num(w * 0.29)} "
            f"pd={_num(2 * (w + 0.29))} ps={_num(2 * (w + 0.29))} "
            f"nrd={_num(0.29 / w)} nrs={_num(0.29 / w)} sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X"
        )
        self._add(kind, name, {"d": d, "g": g, "s": s, "b": b}, attributes, note)

    def nfet(self, name, d, g, s, b, w, l, note, model="nfet_01v8_lvt"):
        self._mos("nfet", model, name, d, g, s, b, w, l, note)

    def pfet(self, name, d, g, s, b, w, l, note, model="pfet_01v8_lvt"):
        self._mos("pfet", model, name, d, g, s, b, w, l, note)

    def res(self, name, p, m, b, w, l, note):
        attributes = f"W={_num(w)} L={_num(l)} model=res_high_po spiceprefix=X mult=1"
        self._add("res", name, {"p": p, "m": m, "b": b}, attributes, note)

    def mim(self, name, c0, c1, w, l, note):
        attributes = f"W={_num(w)} L={_num(l)} MF=1 model=cap_mim_m3_1 spiceprefix=X"
        self._add("mim", name, {"c0": c0, "c1": c1}, attributes, note)

    def wire_load(self, name, p, m, value, note):
        self._add("cap", name, {"p": p, "m": m}, f"value={value} m=1", note)

    def _label(self, x, y, net):
        self.labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}\n"

    def text(self):
        out = [HEADER]
        for index, port in enumerate(self.ports):
            out.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index + 1} lab={port}}}\n")
        for index, (kind, name, nets, attributes, note) in enumerate(self.devices):
            x = (index % COLUMNS) * PITCH_X
            y = (index // COLUMNS) * PITCH_Y
            symbol = SYMBOLS[kind]
            if kind in ("nfet", "pfet"):
                symbol = symbol.format(model=attributes.split("model=")[1].split()[0])
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {attributes}}}\n")
            for pin, net in nets.items():
                dx, dy = PINS[kind][pin]
                out.append(self._label(x + dx, y + dy, net))
            wrapped = note.replace("{", "(").replace("}", ")")
            out.append(f"T {{{wrapped}}} {x + 60} {y - 60} 0 0 0.2 0.2 {{}}\n")
        return "".join(out)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())


