"""tiny helper to write xschem schematics as text"""

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
"""

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} lab={net}}}")

    def port(self, kind, x, y, net, index):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, kind, name, x, y, d, g, s, b, w, l, mult=1, model=None, note=None, nf=1):
        model = model or f"{kind}_01v8"
        sym = f"sky130_fd_pr/{model}.sym"
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult={mult} model={model} spiceprefix=X}}")
        nets = {"D": d, "G": g, "S": s, "B": b}
        for pin, (dx, dy) in PINS[kind].items():
            self.label(x + dx, y + dy, nets[pin])
        if note:
            self.text(x + 60, y + 10, note)

    def res(self, name, x, y, p, m, b, l, model, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} model={model} spiceprefix=X mult=1}}")
        for pin, net in (("P", p), ("M", m), ("B", b)):
            dx, dy = PINS["res"][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(x + 30, y + 10, note)

    def cap(self, name, x, y, p, m, value, note=None):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 20, y + 30, note or "wire load", 0.2)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            handle.write("\n".join(self.lines) + "\n")
