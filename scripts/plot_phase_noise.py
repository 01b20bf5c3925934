import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "plain": "TDC plain quantisation",
    "vernier": "TDC Vernier quantisation",
    "inl": "TDC INL",
    "realign": "realignment loss",
    "odd": "odd offset residue",
    "modulator": "modulator residue",
    "fine": "fine-word quantisation",
    "dco": "DCO with bias",
    "total": "total",
}
USAGE = 'usage: python3 scripts/plot_phase_noise.py RUN_FOLDER/phase_noise.txt OUTPUT.png "RUN NAME"'


def read_table(path):
    with open(path) as lines:
        rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise ValueError(f"{path}: no table")
    names = rows[0]
    if names[0] != "offset_hz" or "total" not in names:
        raise ValueError(f"{path}: the first line does not name offset_hz and total")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if values.shape[1] != len(names):
        raise ValueError(f"{path}: rows and names differ in length")
    return names, values


def log_bins(offset, levels, per_decade=24):
    """Mean power in bins of equal width on a log scale, in dBc/Hz."""
    edges = np.logspace(4, np.log10(offset.max()) + 1e-9, int(per_decade * (np.log10(offset.max()) - 4)) + 1)
    which = np.digitize(offset, edges)
    centres, means = [], []
    for index in np.unique(which):
        inside = which == index
        if index == 0 or not np.any(inside):
            continue
        centres.append(np.exp(np.mean(np.log(offset[inside]))))
        means.append(10 * np.log10(np.mean(10 ** (levels[:, inside] / 10), axis=1)))
    return np.array(centres), np.array(means).T


def plot(names, values, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    offset, levels = log_bins(values[:, 0], values[:, 1:].T)
    for row, name in enumerate(names[1:]):
        if np.max(levels[row]) < -200:
            continue
        style = {"linewidth": 1.0}
        if name == "total":
            style = {"color": "black", "linewidth": 1.4, "linestyle": "--"}
        elif name == "dco":
            style = {"color": "grey", "linewidth": 2.4}
        axes.semilogx(offset, levels[row], label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    top = 10 * np.ceil(np.max(levels) / 10) + 10
    axes.set_ylim(top - 100, top)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(textwrap.fill(title, 90), fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        names, values = read_table(argv[0])
    except (OSError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    plot(names, values, argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
