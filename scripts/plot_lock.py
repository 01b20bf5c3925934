import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import loop


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 scripts/plot_lock.py RUN_FOLDER OUTPUT.png [LABEL]", file=sys.stderr)
        return 2
    run, output = argv[:2]
    label = argv[2] if len(argv) == 3 else os.path.normpath(run)
    try:
        record = loop.read_record(os.path.join(run, "whole_record.txt"))
        residue = loop.record_residue_ps(record)
        error = loop.phase_error_ps(residue)
        if "model_ps" not in record:
            raise loop.RecordError("the record has no model response")
    except loop.RecordError as problem:
        print(f"plot_lock: {problem}", file=sys.stderr)
        return 1

    cycles = np.arange(len(residue))
    model = record["model_ps"][: len(residue)]

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(cycles, residue, "o-", markersize=3, label="transistors (schematic)")
    axes.plot(np.arange(len(model)), model, "--", label="model")
    axes.axvspan(len(residue) - loop.SETTLE_CYCLES - 0.5, len(residue) - 0.5, color="0.9",
                 label=f"last {loop.SETTLE_CYCLES} cycles: {error:.1f} ps mean deviation")
    axes.set_xlabel("reference cycle after the loop closes")
    axes.set_ylabel("residual phase error (ps)")
    axes.set_title(f"watgro lock at N.f 20.1, tt, schematic: {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
