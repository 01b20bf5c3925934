import sys

from sheet import HEADER
P = dict(mpdac=3, cf=4, lcf=0.5, wn=6, wp=12, ls=0.5, k=30, dscale=0.965, wsn=2, wsp=4, wc=0.42, lc=0.68, mnb=2, mdac=7, wpdac=0.84,
         r1n=0.65, r1p=1, r2n=1.5, r2p=3.3)
for a in sys.argv[2:]:
    key, val = a.split('='); P[key] = float(val) if '.' in val else int(val)
out = []
label_count = [0]
nets = {}

def lab(x, y, net):
    label_count[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count[0]} lab={net}}}")
    nets.setdefault(net, 0)

def fmt(v):
    return f"{v:g}"

def mos(kind, name, x, y, d, g, s, b, w, l, m=1, note=None):
    model = {'n': 'nfet_01v8', 'p': 'pfet_01v8'}[kind]
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={fmt(l)} W={fmt(w)} nf=1 mult={m} model={model} spiceprefix=X}}")
    if kind == 'n':
        lab(x + 20, y - 30, d); lab(x - 20, y, g); lab(x + 20, y + 30, s); lab(x + 20, y, b)
    else:
        lab(x + 20, y - 30, s); lab(x - 20, y, g); lab(x + 20, y + 30, d); lab(x + 20, y, b)
    if note:
        out.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

def pin(sym, name, x, y, net):
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} lab={net}}}")

grid = {}
def place(col):
    row = grid.get(col, 0); grid[col] = row + 1
    return col * 300, row * 160

# ports
ports = [('iopin.sym', 'vdd'), ('iopin.sym', 'vss'), ('ipin.sym', 'nbias'), ('ipin.sym', 'pbias'), ('ipin.sym', 'en')]
ports += [('ipin.sym', f'band{k}') for k in range(5, -1, -1)]
ports += [('ipin.sym', f'fine{k}') for k in range(9, -1, -1)]
ports += [('opin.sym', 'out')]
for i, (sym, net) in enumerate(ports):
    pin(sym, f"p{i + 1}", -400, i * 40, net)

# starve reference
mos('n', 'MNB', *place(0), 'pstarve', 'nbias', 'vss', 'vss', 4, 1, P['mnb'], 'base starve current, two nbias units')
mos('p', 'MPD', *place(0), 'pstarve', 'pstarve', 'vdd', 'vdd', round(P['wsp'] * P['dscale'], 2), P['ls'], 1, 'trimmed to centre the band range')
mos('p', 'MPM', *place(0), 'nstarve', 'pstarve', 'vdd', 'vdd', P['wsp'], P['ls'], 1)
mos('n', 'MND', *place(0), 'nstarve', 'nstarve', 'vss', 'vss', round(P['wsn'] * P['dscale'], 2), P['ls'], 1)

# fine dac
mos('p', 'MPDAC', *place(1), 'ndac', 'pbias', 'vdd', 'vdd', 0.42, 1, P['mpdac'])
mos('n', 'MNDAC', *place(1), 'ndac', 'ndac', 'vss', 'vss', 0.47, 1, P['mdac'], 'with MPDAC sets the fine lsb, slightly wide to keep it under 100 kHz at tt')
mos('n', 'MNLO', *place(1), 'pdaclo', 'ndac', 'vss', 'vss', 0.42, 1, 1)
mos('p', 'MPLO', *place(1), 'pdaclo', 'pdaclo', 'vdd', 'vdd', 0.42, 1, 1)
mos('p', 'MPLO2', *place(1), 'ndaclo', 'pdaclo', 'vdd', 'vdd', 0.42, 1, 1)
mos('n', 'MNDLO', *place(1), 'ndaclo', 'ndaclo', 'vss', 'vss', 0.42, 1, 33, 'one unit over 32 makes up for the drain-voltage error of the low-bit mirror')
for k in range(10):
    gate = 'ndac' if k >= 5 else 'ndaclo'
    mos('n', f'MCELL{k}', *place(2), f'dac{k}', gate, 'vss', 'vss', 0.42, 1, 2 ** (k % 5))
    mos('n', f'MSWITCH{k}', *place(2), 'pstarve', f'fine{k}', f'dac{k}', 'vss', 0.42, 0.3, 2 ** (k % 5),
        'switch scaled with its cell, so every cell sees the same drain voltage' if k == 9 else None)

# band drivers
for k in range(6):
    wn = max(0.42, 0.25 * 2 ** k)
    mos('p', f'MPBA{k}', *place(3), f'bandn{k}', f'band{k}', 'vdd', 'vdd', 2 * wn, 0.15)
    mos('n', f'MNBA{k}', *place(3), f'bandn{k}', f'band{k}', 'vss', 'vss', wn, 0.15)
    mos('p', f'MPBB{k}', *place(3), f'bandp{k}', f'bandn{k}', 'vdd', 'vdd', 2 * wn, 0.15)
    mos('n', f'MNBB{k}', *place(3), f'bandp{k}', f'bandn{k}', 'vss', 'vss', wn, 0.15)

# ring
for i in range(3):
    node_in, node_out = f'n{i}', f'n{(i + 1) % 3}'
    col = 4 + i
    mos('p', f'MPS{i}', *place(col), f'vp{i}', 'pstarve', 'vdd', 'vdd', P['wsp'], P['ls'], P['k'],
        'starved lightly, sets fine gain and temperature drift' if i == 0 else None)
    mos('p', f'MP{i}', *place(col), node_out, node_in, f'vp{i}', 'vdd', P['wp'], 0.15, 1,
        'minimum length, band 0 must pass 1.1 GHz at ss_hot' if i == 0 else None)
    if i == 0:
        mos('p', 'MPE', *place(col), node_out, 'en', f'vp{i}', 'vdd', 1, 0.15)
        mos('n', f'MN{i}', *place(col), node_out, node_in, 've', 'vss', P['wn'], 0.15)
        mos('n', 'MNE', *place(col), 've', 'en', f'vn{i}', 'vss', 2 * P['wn'], 0.15, 1, 'twice wide, in series with MN0')
    else:
        mos('n', f'MN{i}', *place(col), node_out, node_in, f'vn{i}', 'vss', P['wn'], 0.15)
    mos('n', f'MNS{i}', *place(col), f'vn{i}', 'nstarve', 'vss', 'vss', P['wsn'], P['ls'], P['k'])
    for k in range(6):
        mos('n', f'MCN{i}_{k}', *place(col), f'bandn{k}', node_out, f'bandn{k}', 'vss', P['wc'], P['lc'], 2 ** k,
            'unit sets the band-0 step' if (i == 0 and k == 0) else None)
        mos('p', f'MCP{i}_{k}', *place(col), f'bandp{k}', node_out, f'bandp{k}', 'vdd', P['wc'], P['lc'], 2 ** k)
    if P.get('cf', 0):
        mos('n', f'MCFN{i}', *place(col), 'vss', node_out, 'vss', 'vss', P['wc'], P['lcf'], P['cf'],
            'fixed load, sets the band-0 frequency' if i == 0 else None)
        mos('p', f'MCFP{i}', *place(col), 'vdd', node_out, 'vdd', 'vdd', P['wc'], P['lcf'], P['cf'])
    mos('p', f'MPR{i}', *place(col), f'r{i}', node_out, 'vdd', 'vdd', P['r1p'], 0.15)
    mos('n', f'MNR{i}', *place(col), f'r{i}', node_out, 'vss', 'vss', P['r1n'], 0.15, 1,
        'low threshold with MPO wide centres the duty of out' if i == 1 else None)

mos('p', 'MPO', *place(7), 'out', 'r1', 'vdd', 'vdd', P['r2p'], 0.15, 1, 'drives divider and buffer, 15 fF')
mos('n', 'MNO', *place(7), 'out', 'r1', 'vss', 'vss', P['r2n'], 0.15)

# wire loads
route = {'n0': 40, 'n1': 40, 'n2': 40, 'pstarve': 60, 'nstarve': 60, 'ndac': 30, 'ndaclo': 20, 'pdaclo': 5,
         'out': 20, 'en': 20, 'nbias': 20, 'pbias': 20}
for k in range(6):
    route[f'bandn{k}'] = 80; route[f'bandp{k}'] = 80; route[f'band{k}'] = 20
for k in range(10):
    route[f'fine{k}'] = 20
wired = sorted(n for n in nets if n not in ('vdd', 'vss'))
for j, net in enumerate(wired):
    x, y = 2700 + (j % 8) * 120, (j // 8) * 140
    value = 2 + 0.1 * route.get(net, 5)
    out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=CW{j + 1} m=1 value={value:g}f}}")
    lab(x, y - 30, net); lab(x, y + 30, 'vss')
    out.append(f"T {{wire load}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")

header = HEADER.rstrip("\n")
open(sys.argv[1], 'w').write(header + "\n" + "\n".join(out) + "\n")
