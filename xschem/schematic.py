"""Writes xschem schematics of regular cells from device tables; used by the cell scripts beside it."""

SYMBOLS = {
    "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym",
    "res_high_po_1p41": "sky130_fd_pr/res_high_po_1p41.sym",
    "res_high_po_2p85": "sky130_fd_pr/res_high_po_2p85.sym",
    "res_high_po_5p73": "sky130_fd_pr/res_high_po_5p73.sym",
}

# pin offsets of each symbol, in the order the device tuple gives its nets
MOS_PINS = [(20, 30), (-20, 0), (20, -30), (20, 0)]   # d g s b for nfet; pfet has d below, s above
NFET_PINS = [(20, -30), (-20, 0), (20, 30), (20, 0)]
TWO_PINS = [(0, -30), (0, 30)]
RES_PINS = [(0, -30), (0, 30), (-20, 0)]


class Schematic:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.title = title

    def ports(self, names, x=-1200, y=-200):
        for number, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 40 * number} 0 0 {{name=p{number + 1} lab={name}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def _label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, x, y, name, model, w, length, fingers, drain, gate, source, body):
        props = f"name={name} L={length} W={w} nf={fingers} mult=1 model={model} spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{{props}}}")
        pins = NFET_PINS if model.startswith("nfet") else MOS_PINS
        for (dx, dy), net in zip(pins, (drain, gate, source, body)):
            self._label(x + dx, y + dy, net, 0 if dx < 0 else 1)

    def mim(self, x, y, name, w, length, top, bottom):
        props = f"name={name} model=cap_mim_m3_1 W={w} L={length} MF=1 spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS['cap_mim_m3_1']}}} {x} {y} 0 0 {{{props}}}")
        for (dx, dy), net in zip(TWO_PINS, (top, bottom)):
            self._label(x + dx, y + dy, net, 1)

    def resistor(self, x, y, name, model, length, one, two, body):
        props = f"name={name} L={length} model={model} spiceprefix=X mult=1"
        self.lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{{props}}}")
        for (dx, dy), net in zip(RES_PINS, (one, two, body)):
            self._label(x + dx, y + dy, net, 0 if dx < 0 else 1)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
