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
FAST_DUMMY = 0.0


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
                note = ("stage about 80 ps at tt, node heavy enough that one trim unit moves it "
                        "by about 0.5 ps" if ring == "S" else "same cell as the slow ring, no trim")

            # gated inverter
            s.pmos(f"MP{ring}e{i}", f"{ring.lower()}p{i}", f"{run}b{i}", "vdd", WP_GATE, note=note)
            s.pmos(f"MP{ring}i{i}", out, prev, f"{ring.lower()}p{i}", WP_RING)
            s.nmos(f"MN{ring}i{i}", out, prev, f"{ring.lower()}n{i}", WN_RING, model=nmodel)
            s.nmos(f"MN{ring}e{i}", f"{ring.lower()}n{i}", f"{run}{i}", "vss", WN_GATE)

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
                s.nmos(f"MNt0s{i}", "tb0", out, "tb0", 0.42,
                       note="trim units 1, 2 and 4 of 0.42 x 0.15" if i == 0 else None)
                s.nmos(f"MNt1s{i}", "tb1", out, "tb1", 0.84)
                s.nmos(f"MNt2s{i}", "tb2", out, "tb2", 1.68)
                # phase tap and realignment drivers
                s.inv(f"tap{i}", out, f"nb{i}", wn=0.84, wp=1.68)
                s.tinv(f"RW{i}", f"nb{i}", out, "realign", "realign_b", wn=1.68, wp=3.36)
                s.tinv(f"RF{i}", f"nb{i}", f"f{i}", "realign", "realign_b", wn=1.68, wp=3.36)
            else:
                s.inv(f"tapf{i}", out, f"fb{i}", wn=0.84, wp=1.68, note="dummy of the phase tap" if i == 0 else None)
                s.nmos(f"MNFl{i}", "vss", out, "vss", 0.42, note="dummy load, sets the untrimmed step" if i == 0 else None)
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


def arbiter():
    s = Sch("tdc_arbiter")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "ckv"),
                      ("ipin", "ckv_late"), ("ipin", "rst"), ("ipin", "vmode"), ("ipin", "fixed"),
                      ("ipin", "catch"), ("opin", "sgo"), ("opin", "sgo_b"), ("opin", "fgo"),
                      ("opin", "fgo_b"), ("opin", "stop"), ("opin", "stop_b"), ("opin", "clr"),
                      ("opin", "sign")]:
        s.pin(kind, net)

    # input muxes, ref through a dummy so both clocks see the same gates
    s.inv("fx", "fixed", "fixed_b")
    s.inv("vm", "vmode", "vmode_b")
    s.inv("rs", "rst", "rst_b")
    s.nand2("ma1", "ref", "vdd", "ma1")
    s.nand2("ma2", "vss", "vdd", "ma2")
    s.nand2("ma", "ma1", "ma2", "aclk")
    s.nand2("mb1", "ckv_late", "fixed", "mb1")
    s.nand2("mb2", "ckv", "fixed_b", "mb2")
    s.nand2("mb", "mb1", "mb2", "bclk")
    s.newrow()

    # edge catchers
    s.dff("fa", "vdd", "aclk", "qa", "clr", "clr_b")
    s.newrow()
    s.dff("fb", "vdd", "bclk", "qb", "clr", "clr_b")
    s.newrow()

    # leading and lagging enables
    s.nor2("ld", "qa", "qb", "lead_b", wn=1.68, wp=3.36)
    s.nand2("lg", "qa", "qb", "lag_b", wn=3.36, wp=1.68)
    s.inv("lg", "lag_b", "lag")
    s.nor2("sgr", "lead_b", "clrd", "sgo_raw", wn=0.84, wp=3.36)
    s.nor2("str", "lag_b", "vmode", "stop_raw", wn=0.84, wp=3.36)
    s.inv("cdb", "clrd", "clrd_b")
    s.nand2("fbk", "vmode", "clrd_b", "fblock")
    s.nor2("fgr", "lag_b", "fblock", "fgo_raw", wn=0.84, wp=3.36, note="twin of sgr, t_off comes from the lagging edge path")
    s.newrow()

    # complementary drivers, matched by a pass gate in the inverting path
    for raw, out, out_b in (("sgo_raw", "sgo", "sgo_b"), ("stop_raw", "stop", "stop_b"),
                            ("fgo_raw", "fgo", "fgo_b")):
        s.inv(f"{out}1", raw, f"{out}_m", wn=1.68, wp=3.36)
        s.inv(f"{out}2", f"{out}_m", out, wn=6.0, wp=12.0)
        s.tg(f"{out}t", raw, f"{out}_p", "vdd", "vss", wn=1.68, wp=3.36)
        s.inv(f"{out}3", f"{out}_p", out_b, wn=6.0, wp=12.0)
    s.newrow()

    # end of window and delayed clear
    s.inv("qa", "qa", "qa_n")
    s.inv("qb", "qb", "qb_n", note="dummy of the time-out inverter on qa")
    s.nor2("tmo", "qa_n", "ref", "timeout")
    s.nor2("cv", "catch", "timeout", "cv_b")
    s.inv("cv", "cv_b", "cv")
    s.nand2("dn1", "cv", "vmode", "dn1")
    s.nand2("dn2", "lag", "vmode_b", "dn2")
    s.nand2("dn", "dn1", "dn2", "done")
    s.inv("cd1", "done", "cd1", note="clear delay, longer than the clear skew of the two catchers")
    s.inv("cd2", "cd1", "clrd")
    s.nor2("cl", "rst", "clrd", "clr_b")
    s.inv("cl", "clr_b", "clr", wn=0.84, wp=1.68)
    s.newrow()

    # sign: mutual exclusion of the catchers, kept until the next window
    s.nand2("mx", "qa", "my", "mx")
    s.nand2("my", "qb", "mx", "my")
    s.inv("sr", "mx", "sraw")
    s.newrow()
    s.dff("fs", "sraw", "lag", "sq", "rst", "rst_b")
    s.nor2("sg", "sq", "fixed", "sign_b")
    s.inv("sg", "sign_b", "sign")

    skip = {"sgo", "sgo_b", "fgo", "fgo_b", "stop", "stop_b"}

    def route(net):
        if net in skip:
            return None
        if net == "catch":
            return None
        if net in ("clr", "clr_b", "sign"):
            return 60
        if net == "rst":
            return 200
        return 5

    s.wire_loads(route)
    s.write(os.path.join(OUT, "tdc_arbiter.sch"))


def sampler():
    s = Sch("tdc_sampler")
    s.pin("iopin", "vdd")
    s.pin("iopin", "vss")
    s.pin("ipin", "rst")
    s.pin("ipin", "clr")
    s.pin("ipin", "vmode")
    for ring in ("n", "f", "nb"):
        for i in range(STAGES):
            s.pin("ipin", f"{ring}{i}")
    for i in range(STAGES):
        s.pin("opin", f"killb{i}")
    s.pin("opin", "catch")

    # local reset, held in plain mode and released after the global enables have fallen
    s.inv("vm", "vmode", "vmode_b")
    s.nor3("rs0", "rst", "clr", "vmode_b", "rs0", wn=0.42, wp=1.26)
    s.inv("rs1", "rs0", "rs1", l=0.3, note="kill held until the enables are low")
    s.inv("rs2", "rs1", "srst_b", wn=1.68, wp=3.36)
    s.newrow()

    # one mutex a stage pair on the rising edges of both rings
    for j in range(STAGES):
        hold = f"killb{(j + 2) % STAGES}"
        note = ("the fast-first state cuts the pull-up of the cell two stages on. It is also set while the slow "
                "node falls first, when that cell only pulls down") if j == 0 else None
        s.nand2(f"mx{j}", f"n{j}", hold, f"mx{j}", wn=1.0, wp=0.84)
        s.nand3(f"my{j}", f"f{j}", f"mx{j}", "srst_b", hold, wn=2.0, wp=1.0, note=note)
        s.nor2(f"dt{j}", hold, f"nb{j}", f"dt{j}")
        s.newrow()

    # catch-up detect
    for g in range(3):
        s.nor3(f"cu{g}", f"dt{3 * g}", f"dt{3 * g + 1}", f"dt{3 * g + 2}", f"cu{g}", wn=0.42, wp=1.26)
    s.nand3("cu", "cu0", "cu1", "cu2", "catch", wn=0.84, wp=0.84)

    def route(net):
        if net in ("rst", "clr", "vmode") or net.startswith(("n", "f")) and net.lstrip("nfb").isdigit():
            return None
        if net.startswith("kill"):
            return 30
        if net == "srst_b":
            return 150
        if net == "catch":
            return 100
        return 3

    s.wire_loads(route)
    s.write(os.path.join(OUT, "tdc_sampler.sch"))


if __name__ == "__main__":
    OUT = sys.argv[1]
    cells = {"gro_core": gro_core, "tdc_counter": counter, "tdc_arbiter": arbiter, "tdc_sampler": sampler}
    for name in sys.argv[2:]:
        cells[name]()
