"""Tiny writer of flat xschem schematics: devices with lab_pin on every terminal."""

from sheet import HEADER

PDK = "sky130_fd_pr/"
AD = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
      "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sch:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.label_count = 0
        self.nets = {}
        self.x = 0
        self.y = 0
        self.col = 0
        self.cols = 12
        self.row_y = 0
        self.names = set()
        self.ports = []

    def _uniq(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")
        if net not in ("vdd", "vss"):
            self.nets.setdefault(net, 0)

    def pin(self, kind, net):
        x = -400
        y = len(self.ports) * 40
        self.ports.append(net)
        self.label_count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.label_count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def next_slot(self):
        x = self.col * 180
        y = self.row_y
        self.col += 1
        if self.col >= self.cols:
            self.col = 0
            self.row_y += 220
        return x, y

    def newrow(self):
        if self.col:
            self.col = 0
            self.row_y += 220
        self.row_y += 60

    def mos(self, name, model, d, g, s, b=None, w=1.0, l=0.15, note=None, nf=1):
        self._uniq(name)
        x, y = self.next_slot()
        nmos = model.startswith("nfet")
        if b is None:
            b = "vss" if nmos else "vdd"
        self.lines.append(
            f"C {{{PDK}{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 {AD} "
            f"model={model} spiceprefix=X}}")
        if nmos:
            self.label(x + 20, y - 30, d)
            self.label(x + 20, y + 30, s)
        else:
            self.label(x + 20, y - 30, s)
            self.label(x + 20, y + 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b)
        if note:
            self.text(x - 40, y + 45, note)

    def nmos(self, name, d, g, s, w=0.42, l=0.15, model="nfet_01v8", note=None, nf=1):
        self.mos(name, model, d, g, s, "vss", w, l, note, nf)

    def pmos(self, name, d, g, s, w=0.84, l=0.15, model="pfet_01v8", note=None, nf=1):
        self.mos(name, model, d, g, s, "vdd", w, l, note, nf)

    def cap(self, name, p, m, value):
        self._uniq(name)
        x, y = self.next_slot()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x + 15, y - 5, "wire load")

    # gates
    def inv(self, p, a, y, wn=0.42, wp=0.84, l=0.15, nmodel="nfet_01v8", note=None):
        self.pmos(f"MP{p}", y, a, "vdd", wp, l, note=note)
        self.nmos(f"MN{p}", y, a, "vss", wn, l, model=nmodel)

    def nand2(self, p, a, b, y, wn=0.84, wp=0.84):
        self.pmos(f"MP{p}a", y, a, "vdd", wp)
        self.pmos(f"MP{p}b", y, b, "vdd", wp)
        self.nmos(f"MN{p}a", y, a, f"{p}_x", wn)
        self.nmos(f"MN{p}b", f"{p}_x", b, "vss", wn)

    def nor2(self, p, a, b, y, wn=0.42, wp=1.68, note=None):
        self.pmos(f"MP{p}a", f"{p}_x", a, "vdd", wp, note=note)
        self.pmos(f"MP{p}b", y, b, f"{p}_x", wp)
        self.nmos(f"MN{p}a", y, a, "vss", wn)
        self.nmos(f"MN{p}b", y, b, "vss", wn)

    def nor3(self, p, a, b, c, y, wn=0.42, wp=2.0, note=None):
        self.pmos(f"MP{p}a", f"{p}_x1", a, "vdd", wp, note=note)
        self.pmos(f"MP{p}b", f"{p}_x2", b, f"{p}_x1", wp)
        self.pmos(f"MP{p}c", y, c, f"{p}_x2", wp)
        self.nmos(f"MN{p}a", y, a, "vss", wn)
        self.nmos(f"MN{p}b", y, b, "vss", wn)
        self.nmos(f"MN{p}c", y, c, "vss", wn)

    def nand3(self, p, a, b, c, y, wn=1.0, wp=0.84, note=None):
        self.pmos(f"MP{p}a", y, a, "vdd", wp, note=note)
        self.pmos(f"MP{p}b", y, b, "vdd", wp)
        self.pmos(f"MP{p}c", y, c, "vdd", wp)
        self.nmos(f"MN{p}a", y, a, f"{p}_x1", wn)
        self.nmos(f"MN{p}b", f"{p}_x1", b, f"{p}_x2", wn)
        self.nmos(f"MN{p}c", f"{p}_x2", c, "vss", wn)

    def tg(self, p, a, y, en, en_b, wn=0.42, wp=0.84):
        self.nmos(f"MN{p}", y, en, a, wn)
        self.pmos(f"MP{p}", y, en_b, a, wp)

    def tinv(self, p, a, y, en, en_b, wn=0.42, wp=0.84):
        self.pmos(f"MP{p}i", f"{p}_p", a, "vdd", wp)
        self.pmos(f"MP{p}e", y, en_b, f"{p}_p", wp)
        self.nmos(f"MN{p}e", y, en, f"{p}_n", wn)
        self.nmos(f"MN{p}i", f"{p}_n", a, "vss", wn)

    def dff(self, p, d, clk, q, rst, rst_b, qb=None, strong=False):
        """static master-slave flip-flop, rising edge, asynchronous clear"""
        k = 2 if strong else 1
        self.inv(f"{p}c1", clk, f"{p}_ckb", wn=0.42 * k, wp=0.84 * k)
        self.inv(f"{p}c2", f"{p}_ckb", f"{p}_ck", wn=0.42 * k, wp=0.84 * k)
        self.tg(f"{p}t1", d, f"{p}_m1", f"{p}_ckb", f"{p}_ck", wn=0.42 * k, wp=0.84 * k)
        self.nand2(f"{p}m", f"{p}_m1", rst_b, f"{p}_m2", wn=0.84 * k, wp=0.84 * k)
        self.inv(f"{p}mf", f"{p}_m2", f"{p}_m3")
        self.tg(f"{p}t2", f"{p}_m3", f"{p}_m1", f"{p}_ck", f"{p}_ckb")
        self.tg(f"{p}t3", f"{p}_m2", f"{p}_s1", f"{p}_ck", f"{p}_ckb", wn=0.42 * k, wp=0.84 * k)
        self.nor2(f"{p}s", f"{p}_s1", rst, q, wn=0.42 * k, wp=1.68 * k)
        self.inv(f"{p}sf", q, f"{p}_s3")
        self.tg(f"{p}t4", f"{p}_s3", f"{p}_s1", f"{p}_ckb", f"{p}_ck")
        if qb:
            self.inv(f"{p}qb", q, qb, wn=0.42 * k, wp=0.84 * k)

    def wire_loads(self, route):
        """route: function net -> planned route in um"""
        self.newrow()
        index = 0
        for net in sorted(self.nets):
            length = route(net)
            if length is None:
                continue
            value = 2 + 0.1 * length
            self.cap(f"CW{index}", net, "vss", f"{value:.3g}f")
            index += 1

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            for line in self.lines:
                handle.write(line + "\n")
