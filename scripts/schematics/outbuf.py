import json
import sys
from sheet import Sheet

size = json.loads(sys.argv[2]) if len(sys.argv) > 2 else {}
def s(key, default):
    return size.get(key, default)

sheet = Sheet()
for index, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("ipin", "en"), ("opin", "out")]):
    sheet.port(kind, 40, -900 + 40 * index, net, index + 1)

count = [0]
def name():
    count[0] += 1
    return f"M{count[0]}"

def fingers(width):
    return max(1, round(width / 4))

def inverter(x, y, a, z, wn, wp, note=None, ln=0.15, lp=0.15):
    sheet.fet("pfet", name(), x, y, z, a, "vdd", "vdd", wp, lp, note=note, nf=fingers(wp))
    sheet.fet("nfet", name(), x, y + 100, z, a, "vss", "vss", wn, ln, nf=fingers(wn))

def nand(x, y, a, b, z, wn, wp, mid):
    sheet.fet("pfet", name(), x, y, z, a, "vdd", "vdd", wp, 0.15)
    sheet.fet("pfet", name(), x + 120, y, z, b, "vdd", "vdd", wp, 0.15)
    sheet.fet("nfet", name(), x, y + 100, z, a, mid, "vss", wn, 0.15)
    sheet.fet("nfet", name(), x, y + 180, mid, b, "vss", "vss", wn, 0.15)

def nor(x, y, a, b, z, wn, wp, mid):
    sheet.fet("pfet", name(), x, y, mid, a, "vdd", "vdd", wp, 0.15)
    sheet.fet("pfet", name(), x, y + 80, z, b, mid, "vdd", wp, 0.15)
    sheet.fet("nfet", name(), x, y + 180, z, a, "vss", "vss", wn, 0.15)
    sheet.fet("nfet", name(), x + 120, y + 180, z, b, "vss", "vss", wn, 0.15)

def transmission(x, y, a, z, on, on_b, wn, wp):
    sheet.fet("nfet", name(), x, y, a, on, z, "vss", wn, 0.15)
    sheet.fet("pfet", name(), x + 120, y, a, on_b, z, "vdd", wp, 0.15)

def latch(x, y, d, node, open, open_b):
    transmission(x, y, d, node, open, open_b, 0.65, 1.5)
    inverter(x + 300, y - 50, node, f"{node}_b", s("latch_n", 0.65), s("latch_p", 1.5))
    inverter(x + 500, y - 50, f"{node}_b", f"{node}_back", s("keep_n", 0.42), s("keep_p", 1))
    transmission(x + 700, y, f"{node}_back", node, open_b, open, 0.42, 0.84)
    inverter(x + 900, y - 50, node, f"{node}_out", 0.84, 2)
    return f"{node}_out"

sheet.text(200, -1000, "input taps and latch clocks", 0.4)
inverter(200, -800, "in", "in_b", s("a_n", 0.84), s("a_p", 2))
inverter(400, -800, "in_b", "in_late", s("b_n", 1), s("b_p", 2.4))
inverter(600, -800, "in_late", "in_late_b", s("c_n", 1.5), s("c_p", 3.5))
nor(800, -800, "in_b", "in_late_b", "master_clock", 0.42, 1, "master_mid")
inverter(1100, -800, "master_clock", "master_open_b", s("mbuf_n", 0.84), s("mbuf_p", 2))
inverter(1300, -800, "master_open_b", "master_open", s("mbuf2_n", 1), s("mbuf2_p", 2.4))
nand(800, -500, "in_b", "in_late_b", "slave_clock", 0.65, 0.65, "slave_mid")
inverter(1100, -500, "slave_clock", "slave_open", s("sbuf_n", 0.84), s("sbuf_p", 2))
inverter(1300, -500, "slave_open", "slave_open_b", s("sbuf2_n", 1), s("sbuf2_p", 2.4))

sheet.text(200, -300, "enable synchroniser and latch", 0.4)
sheet.text(200, -260, "en is asynchronous to in, so two flip-flops on the falling edge of in give a metastable sample one and a half periods to settle", 0.25)
sheet.text(200, -230, "master latches open while in and in_late are both high and slave latches while both are low, which keeps the two phases apart", 0.25)
stage = "en"
for index, (node, phase) in enumerate([("sync_a", "master"), ("sync_b", "slave"), ("en_sample", "master"), ("en_hold", "slave")]):
    stage = latch(200 + 1200 * index, -100, stage, node, f"{phase}_open", f"{phase}_open_b")
inverter(5000, -150, stage, "en_gate_b", 0.84, 2)

sheet.text(1400, -1000, "gate and driver", 0.4)
nor(1400, -800, "en_gate_b", "in_late_b", "gated", s("gate_n", 1.2), s("gate_p", 5.5), "gated_mid")
sheet.text(1460, -640, "wide series pfets balance the rise, this sets the duty", 0.25)
inverter(1700, -800, "gated", "drive", s("e_n", 2), s("e_p", 5))
inverter(1900, -800, "drive", "out", s("f_n", 8), s("f_p", 19),
         note="drives the 200 fF clock tree")

wire = [("in", "4f"), ("in_b", "4f"), ("in_late", "3f"), ("in_late_b", "4f"),
        ("master_clock", "2.5f"), ("master_open", "5f"), ("master_open_b", "5f"), ("master_mid", "2f"),
        ("slave_clock", "2.5f"), ("slave_open", "5f"), ("slave_open_b", "5f"), ("slave_mid", "2f"), ("en", "4f")]
for node in ("sync_a", "sync_b", "en_sample", "en_hold"):
    wire += [(node, "2.5f"), (f"{node}_b", "2.5f"), (f"{node}_back", "2f"), (f"{node}_out", "3f")]
wire += [("en_gate_b", "3f"), ("gated", "3f"), ("gated_mid", "2f"), ("drive", "4f"), ("out", "4f")]
for index, (net, value) in enumerate(wire):
    sheet.cap(f"CW{index + 1}", 200 + 120 * (index % 20), 200 + 200 * (index // 20), net, "vss", value)

sheet.write(sys.argv[1])
