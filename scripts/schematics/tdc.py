import sys
import os
from tdc_sheet import Sch

STAGES = 9

# ring cell sizes
WP_RING = 5.0
WN_RING = 2.5
WP_GATE = 8.0
WN_GATE = 4.0
FAST_NMODEL = "nfet_01v8"
WP_NOR3 = 6.0
WN_NAND3 = 2.0
TRIM_UNIT = 1.0
FAST_LOAD = 2.5


def gro_core():
    s = Sch("gro_core")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "rst"), ("ipin", "trim2"),
                      ("ipin", "trim1"), ("ipin", "trim0"), ("ipin", "sgo"), ("ipin", "sgo_b"),
                      ("ipin", "fgo"), ("ipin", "fgo_b"), ("ipin", "stop"), ("ipin", "stop_b"),
                      ("ipin", "realign")]:
        s.pin(kind, net)
    for i in range(STAGES):
        s.pin("ipin", f"kill{i}")
    for i in range(STAGES):
        s.pin("ipin", f"killb{i}")
    for i in range(STAGES):
        s.pin("opin", f"n{i}")
    for i in range(STAGES):
        s.pin("opin", f"f{i}")
    for i in range(STAGES):
        s.pin("opin", f"nb{i}")
    for i in range(STAGES):
        s.pin("opin", f"fb{i}")

    # shared controls
    s.inv("rst", "rst", "rst_b", wn=0.84, wp=1.68)
    s.inv("ral", "realign", "realign_b", wn=0.84, wp=1.68)
    for k in range(3):
        s.inv(f"trim{k}", f"trim{k}", f"tb{k}", wn=0.84, wp=1.68)
    s.newrow()

    for ring, node, go, go_b, run in (("S", "n", "sgo", "sgo_b", "sr"), ("F", "f", "fgo", "fgo_b", "fr")):
        for i in range(STAGES):
            prev = f"{node}{(i - 1) % STAGES}"
            out = f"{node}{i}"
            nmodel = "nfet_01v8" if ring == "S" else FAST_NMODEL
            note = None
            if i == 0:
                note = ("stage about 80 ps at tt, one trim unit moves it by about 1.2 ps"
                        if ring == "S" else "same cell as the slow ring, no trim, about 73 ps at tt")

            # gated inverter; two fingers with the shared drain on the inner node, so that a killed
            # cell's inner node shares less charge with its output when the input switches
            inner_p, inner_n = f"{ring.lower()}p{i}", f"{ring.lower()}n{i}"
            s.pmos(f"MP{ring}e{i}", inner_p, f"{run}b{i}", "vdd", WP_GATE, note=note, nf=2)
            s.pmos(f"MP{ring}i{i}", inner_p, prev, out, WP_RING, nf=2)
            s.nmos(f"MN{ring}i{i}", inner_n, prev, out, WN_RING, model=nmodel, nf=2)
            s.nmos(f"MN{ring}e{i}", inner_n, f"{run}{i}", "vss", WN_GATE, nf=2)

            # run gate
            stop, stop_b = ("stop", "stop_b") if ring == "S" else ("vss", "vdd")
            s.nor3(f"{ring}r{i}", go_b, stop, f"kill{i}", f"{run}{i}", wn=0.84, wp=WP_NOR3)
            s.nand3(f"{ring}rb{i}", go, stop_b, f"killb{i}", f"{run}b{i}", wn=WN_NAND3, wp=4.0)

            # reset pattern, with an opposite dummy so every node sees one of each
            if i % 2 == 0:
                s.nmos(f"MN{ring}r{i}", out, "rst", "vss", 0.42)
                s.pmos(f"MP{ring}d{i}", out, "vdd", "vdd", 0.84)
            else:
                s.pmos(f"MP{ring}r{i}", out, "rst_b", "vdd", 0.84)
                s.nmos(f"MN{ring}d{i}", out, "vss", "vss", 0.42)

            if ring == "S":
                # trim, gate on the node and channel on the inverted bit
                s.nmos(f"MNt0s{i}", "tb0", out, "tb0", TRIM_UNIT,
                       note="trim units 1, 2 and 4 of 1.0 x 0.15, about 1.2 ps a code at tt" if i == 0 else None)
                s.nmos(f"MNt1s{i}", "tb1", out, "tb1", 2 * TRIM_UNIT)
                s.nmos(f"MNt2s{i}", "tb2", out, "tb2", 4 * TRIM_UNIT)
                # phase tap and realignment drivers
                s.inv(f"tap{i}", out, f"nb{i}", wn=0.84, wp=1.68)
                s.tinv(f"RW{i}", f"nb{i}", out, "realign", "realign_b", wn=1.68, wp=3.36)
                s.tinv(f"RF{i}", f"nb{i}", f"f{i}", "realign", "realign_b", wn=1.68, wp=3.36)
            else:
                s.inv(f"tapf{i}", out, f"fb{i}", wn=0.84, wp=1.68, note="dummy of the phase tap" if i == 0 else None)
                s.nmos(f"MNFl{i}", "vss", out, "vss", FAST_LOAD,
                       note="dummy load, sets the untrimmed step near 5.5 ps at tt" if i == 0 else None)
            s.newrow()

    def route(net):
        if net == "rst" or net.startswith("kill"):
            return None
        if net in ("sgo", "sgo_b", "fgo", "fgo_b", "stop", "stop_b", "rst_b", "realign_b"):
            return 150
        if net.startswith("tb"):
            return 60
        if net[0] in "nf" and net[1:].isdigit():
            return 25
        if net.startswith(("nb", "fb")):
            return 40
        if net.startswith(("sr", "fr")):
            return 10
        return 2

    s.wire_loads(route)
    s.write(os.path.join(OUT, "gro_core.sch"))


def counter():
    s = Sch("tdc_counter")
    s.pin("iopin", "vdd")
    s.pin("iopin", "vss")
    s.pin("ipin", "rst")
    for i in reversed(range(STAGES)):
        s.pin("ipin", f"nb{i}")
    for k in reversed(range(5)):
        s.pin("opin", f"lap{k}")
    for i in reversed(range(STAGES)):
        s.pin("opin", f"ph{i}")

    s.inv("rst", "rst", "rst_b", wn=0.84, wp=1.68)
    s.newrow()
    for i in range(STAGES):
        s.inv(f"ph{i}", f"nb{i}", f"ph{i}", wn=0.84, wp=1.68)
    s.newrow()

    # ripple counter on the rising edges of ph0
    clock = "ph0"
    for k in range(5):
        s.dff(f"c{k}", f"qb{k}", clock, f"q{k}", "rst", "rst_b", qb=f"qb{k}", strong=True)
        if k == 0:
            s.text(-40, s.row_y + 60, "doubled flip-flop devices, so the ripple settles before the read at ss_hot")
        s.inv(f"lap{k}", f"qb{k}", f"lap{k}")
        clock = f"qb{k}"
        s.newrow()

    def route(net):
        if net == "rst" or net.startswith("nb"):
            return None
        if net.startswith(("ph", "lap")):
            return 40
        if net == "rst_b":
            return 60
        if net.startswith("qb"):
            return 10
        return 3

    s.wire_loads(route)
    s.write(os.path.join(OUT, "tdc_counter.sch"))


if __name__ == "__main__":
    OUT = sys.argv[1]
    cells = {"gro_core": gro_core, "tdc_counter": counter}
    for name in sys.argv[2:]:
        cells[name]()
