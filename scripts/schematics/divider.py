#!/usr/bin/env python3
"""Writes the divider schematic as flat xschem text."""
import sys

from sheet import HEADER

class Sch:
    def __init__(s):
        s.lines = []
        s.nets = {}      # net -> route length um
        s.n = 0; s.p = 0; s.row = 0; s.col = 0
        s.uid = 0
        s.x = 0; s.y = 0
        s.lab = 0
    def place(s):
        x, y = s.col * 160, s.row * 160
        s.col += 1
        if s.col >= 40:
            s.col = 0; s.row += 1
        return x, y
    def title(s, text):
        s.newline()
        s.lines.append(f"T {{{text}}} 0 {s.row * 160 - 70} 0 0 0.3 0.3 {{}}")

    def newline(s):
        if s.col:
            s.col = 0; s.row += 1
    def label(s, x, y, net):
        s.lab += 1
        s.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{s.lab} sig_type=std_logic lab={net}}}")
    def net(s, name, route=5):
        if name in ('vdd', 'vss'):
            return
        s.nets[name] = max(s.nets.get(name, 0), route)
    def fresh(s, base):
        s.uid += 1
        return f"{base}_{s.uid}"
    def mos(s, kind, d, g, src, w, l=0.15, note=None, mult=1):
        x, y = s.place()
        if kind == 'n':
            s.n += 1; name = f"MN{s.n}"; b = 'vss'
            s.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult={mult} model=nfet_01v8 spiceprefix=X}}")
        else:
            s.p += 1; name = f"MP{s.p}"; b = 'vdd'
            s.lines.append(f"C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult={mult} model=pfet_01v8 spiceprefix=X}}")
        if kind == 'n':
            pins = [(20, -30, d), (-20, 0, g), (20, 30, src), (20, 0, b)]
        else:
            pins = [(20, -30, src), (-20, 0, g), (20, 30, d), (20, 0, b)]
        for dx, dy, net in pins:
            s.label(x + dx, y + dy, net)
            s.net(net)
        if note:
            s.lines.append(f"T {{{note}}} {x - 40} {y + 42} 0 0 0.15 0.15 {{}}")
        return name

    # series-parallel network between top and bottom, expr: str | ('and', ...) | ('or', ...)
    # kind n: 'and' = series. kind p (dual): 'and' = parallel.
    def network(s, kind, expr, top, bottom, w):
        if isinstance(expr, str):
            if kind == 'n':
                s.mos('n', top, expr, bottom, w)
            else:
                s.mos('p', bottom, expr, top, w)   # pmos: source at top (vdd side)
            return
        op, *args = expr
        series = (op == 'and') == (kind == 'n')
        if series:
            nodes = [top] + [s.fresh(top) for _ in args[:-1]] + [bottom]
            for i, a in enumerate(args):
                s.network(kind, a, nodes[i], nodes[i + 1], w)
        else:
            for a in args:
                s.network(kind, a, top, bottom, w)

    def inv(s, a, y, wn=0.42, wp=0.84, note=None):
        s.mos('p', y, a, 'vdd', wp, note=note)
        s.mos('n', y, a, 'vss', wn)
    def gate(s, expr, y, wn=0.42, wp=0.84):
        """static cmos gate, y = not expr"""
        s.network('p', expr, 'vdd', y, wp)
        s.network('n', expr, y, 'vss', wn)
    def tg(s, a, b, gn, gp, wn=0.42, wp=0.42):
        s.mos('n', b, gn, a, wn)
        s.mos('p', b, gp, a, wp)

    def tspc(s, pre, ck, f, out, hold=None, hold_n=None, w1n=1.0, w1p=1.0, w2n=1.5, w2p=1.5,
             w3n=1.0, w3p=1.5, notes={}):
        """positive-edge tspc flop, out = not f after the rising ck edge"""
        x, y = f"{pre}_x", f"{pre}_y"
        mid = s.fresh(pre + '_u')
        s.network('p', f, 'vdd', mid, w1p)
        s.mos('p', x, ck, mid, 2 * w1p, note=notes.get('clkp'))
        s.network('n', f, x, 'vss', w1n)
        s.mos('p', y, ck, 'vdd', w2p)
        z = s.fresh(pre + '_z')
        s.mos('n', y, x, z, w2n, note=notes.get('stage2'))
        s.mos('n', z, ck, 'vss', w2n)
        s.mos('p', out, y, 'vdd', w3p)
        u = s.fresh(pre + '_w')
        s.mos('n', out, ck, u, w3n)
        s.mos('n', u, y, 'vss', w3n, note=notes.get('stage3'))
        if hold_n:
            s.mos('p', out, hold_n, 'vdd', 0.42, note=notes.get('hold'))
        if hold:
            s.mos('n', out, hold, 'vss', 0.42, note=notes.get('hold'))
        s.newline()

    def dff(s, pre, d, ck, ckb, q, qb, rst_n=None, wq=(0.42, 0.84)):
        """static positive-edge master-slave flop, optional asynchronous reset to zero"""
        a = f"{pre}_a"; b = f"{pre}_b"; c = f"{pre}_c"; fb = f"{pre}_fb"
        s.tg(d, a, ckb, ck)
        if rst_n:
            s.gate(('and', a, rst_n), b)
        else:
            s.inv(a, b)
        s.inv(b, fb)
        s.tg(fb, a, ck, ckb)
        s.tg(b, c, ck, ckb)
        s.inv(c, q, *wq)
        if rst_n:
            s.gate(('and', q, rst_n), qb)
        else:
            s.inv(q, qb)
        s.tg(qb, c, ckb, ck)
        s.newline()

    def cap(s, net, route):
        x, y = s.place()
        val = 2 + 0.1 * route
        s.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=CW{s.capn} m=1 value={val:g}f}}")
        s.label(x, y - 30, net)
        s.label(x, y + 30, 'vss')
        s.lines.append(f"T {{wire load}} {x + 10} {y - 10} 0 0 0.15 0.15 {{}}")
        s.capn += 1

def build(P):
    s = Sch()
    hdr = HEADER.rstrip("\n")
    pins = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'clk'), ('ipin', 'en')] + \
           [('ipin', f'mod{i}') for i in (4, 3, 2, 1, 0)] + [('opin', 'out'), ('opin', 'out_late')]
    for i, (kind, name) in enumerate(pins):
        s.lines.append(f"C {{{kind}.sym}} {-400} {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
    s.lines.append("T {2/3 cascade, tspc first two cells} -400 -80 0 0 0.3 0.3 {}")

    # clock input
    s.title('clock input')
    s.inv('clk', 'clk_b', P['cin'][0], P['cin'][1], note='small, clk pin near 7 ff with its wire')
    s.inv('clk_b', 'ck0', *P['ck0'])
    s.inv('clk_b', 'ck1', 0.42, 0.84)
    s.inv('ck1', 'ck1_b', 0.42, 0.84)
    s.net('ck0', 30); s.net('ck1', 30); s.net('ck1_b', 30); s.net('clk', 20)
    s.newline()

    # enable synchroniser
    s.title('enable synchroniser: run stops cell 0 a clk edge before rst resets cells 1 to 3')
    s.dff('sync1', 'en', 'ck1', 'ck1_b', 'en_s1', 'en_s1_b')
    s.dff('sync2', 'en_s1', 'ck1', 'ck1_b', 'en_s2', 'en_s2_b')
    s.gate(('or', 'en_s1_b', 'en_s2_b'), 'run')
    s.gate(('or', 'en_s1', 'en_s2'), 'rst')
    s.inv('rst', 'rst_n', 0.42, 0.84)
    s.newline()

    # modulus register
    s.title('modulus register, loaded on the rising edge of out')
    s.inv('out', 'out_b', 0.42, 0.84)
    s.net('out_b', 30)
    for i in range(5):
        s.dff(f'mreg{i}', f'mod{i}', 'out', 'out_b', f'p{i}', f'pb{i}')
        s.net(f'p{i}', 30); s.net(f'pb{i}', 30)

    # cell 0
    s.title('cell 0, tspc, clocked by clk, out taken from its mod-out')
    t = P['tspc0']
    s.tspc('q0', 'ck0', ('and', 'run', 'q0_b', 's0_b'), 'q0_b', hold_n='rst_n', **t,
           notes={'stage2': 'w sets the 1.25 ghz toggle at ss_hot', 'hold': 'static hold in standby'})
    s.tspc('s0', 'ck0', ('and', 'q0', 'm1', 'p0'), 's0_b', hold_n='rst_n', **t)
    s.tspc('m0', 'ck0', ('and', 'run', 'm1', ('or', ('and', 'q0', 'pb0'), 's0')), 'm0_b', hold_n='rst_n', **t,
           notes={'clkp': 'pull-up 1.5 um, x must rise in the clk low phase after m1 falls (ss_hot)'})
    s.inv('q0_b', 'q0', 0.42, 0.84)
    s.inv('s0_b', 's0', 0.42, 0.84)
    s.inv('q0_b', 'c1', *P['c1'], note='drives the three cell 1 clocks')
    s.inv('m0_b', 'out_1', 0.42, 0.84)
    s.inv('out_1', 'out_2', 0.84, 1.68)
    s.inv('out_2', 'out', *P['out'])
    s.net('out', 40); s.net('c1', 15)
    s.newline()

    # cell 1, mod-out taken true from the flop to save an inverter in the timing loop
    s.title('cell 1, tspc, m1 taken true from the flop to keep an inverter out of the loop back to cell 0')
    t = P['tspc1']
    s.tspc('q1', 'c1', ('and', 'q1_b', 's1_b'), 'q1_b', hold_n='rst_n', **t)
    s.tspc('s1', 'c1', ('and', 'q1', 'm2', 'p1'), 's1_b', hold_n='rst_n', **t)
    s.tspc('m1', 'c1', ('or', 'm2_b', ('and', ('or', 'q1_b', 'p1'), 's1_b')), 'm1', hold='rst', **t)
    s.inv('q1_b', 'q1', 0.42, 0.84)
    s.inv('q1_b', 'c2', 0.84, 1.68)
    s.inv('c2', 'c2_b', 0.42, 0.84)
    s.net('m1', 15); s.net('c2', 20); s.net('c2_b', 20)
    s.newline()

    # cell 2, mod-in forced high below modulus 16
    s.title('cell 2, static, mod-in forced high while p4 is low')
    s.gate(('or', 'm3', 'pb4'), 'mi2_b')
    s.gate(('or', 'q2', 's2'), 'dq2')
    s.gate(('or', 'q2_b', 'mi2_b', 'pb2'), 'ds2')
    s.gate(('or', ('and', 'q2', 'pb2'), 's2'), 'e2')
    s.gate(('or', 'e2', 'mi2_b'), 'dm2')
    s.newline()
    s.dff('cq2', 'dq2', 'c2', 'c2_b', 'q2', 'q2_b', 'rst_n', wq=(0.84, 1.68))
    s.dff('cs2', 'ds2', 'c2', 'c2_b', 's2', 's2_b', 'rst_n')
    s.dff('cm2', 'dm2', 'c2', 'c2_b', 'm2', 'm2_b', 'rst_n')
    s.inv('q2', 'c3_b', 0.42, 0.84)
    s.net('m2', 15); s.net('m2_b', 15); s.net('q2', 20); s.net('c3_b', 20)

    # cell 3, held at its cycle start while mod4 is low
    s.title('cell 3, static, held at its cycle start while p4 is low')
    s.gate(('or', 'q3', 's3', 'pb4'), 'dq3')
    s.gate(('or', 'q3_b', 'pb3'), 'ds3')
    s.gate(('or', ('and', 'q3', 'pb3'), 's3'), 'e3')
    s.inv('e3', 'dm3')
    s.newline()
    s.dff('cq3', 'dq3', 'q2', 'c3_b', 'q3', 'q3_b', 'rst_n')
    s.dff('cs3', 'ds3', 'q2', 'c3_b', 's3', 's3_b', 'rst_n')
    s.dff('cm3', 'dm3', 'q2', 'c3_b', 'm3', 'm3_b', 'rst_n')

    # out retimed by two clk periods
    s.title('out_late, out retimed by two clk periods')
    s.dff('late1', 'out', 'ck1', 'ck1_b', 'late_1', 'late_1_b')
    s.dff('late2', 'late_1', 'ck1', 'ck1_b', 'late_2', 'late_2_b')
    s.inv('late_2_b', 'out_late', 0.84, 1.68)
    s.net('out_late', 20); s.net('en', 20); s.net('rst_n', 40); s.net('rst', 40); s.net('run', 20)
    s.newline()

    # wire loads
    s.capn = 1
    s.title('wire loads, 2 ff plus 0.1 ff per um of planned route')
    for net in sorted(s.nets):
        s.cap(net, s.nets[net])
    return hdr + "\n" + "\n".join(s.lines) + "\n", s

P = dict(cin=(0.6, 1.2), ck0=(1.5, 3.0), c1=(1.0, 2.0), out=(1.5, 3.0),
         tspc0=dict(w1n=1.0, w1p=1.5, w2n=2.0, w2p=1.5, w3n=1.5, w3p=2.0),
         tspc1=dict(w1n=1.0, w1p=1.0, w2n=1.5, w2p=1.0, w3n=1.0, w3p=1.5))
if __name__ == '__main__':
    text, s = build(P)
    open(sys.argv[1], 'w').write(text)
    print(f"{s.n} nmos {s.p} pmos {len(s.nets)} nets", file=sys.stderr)
