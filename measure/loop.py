import os
import sys

import numpy as np

HEADER = ["kind", "index", "value"]
KINDS = ("tdco_s", "ref_s", "ckv_s", "pred_periods", "model_ps")
SETTLE_CYCLES = 16
STEP_CYCLES = 40

# a unit slip (ps written as s) lands far outside this
TDCO_RANGE_S = (0.5e-9, 2.0e-9)
REF_JITTER_SHARE = 0.05


class RecordError(ValueError):
    pass


def read_record(path):
    """Read a loop record into a dict of arrays keyed by kind.

    The first line is the header `kind index value`. Every other line holds
    one value, separated by white space; blank lines and lines starting with
    # are skipped.

    | kind | index | value |
    |---|---|---|
    | tdco_s | 0 | measured DCO period, s |
    | ref_s | edge number from 0 | rising edge of ref at the transistor node, s |
    | ckv_s | edge number from 0 | rising edge of ckv at the transistor node, s |
    | pred_periods | ref edge number | modulator prediction of that cycle, DCO periods |
    | model_ps | ref edge number | model residual phase error of that cycle, ps |

    Indices of each kind must run 0, 1, 2, ... without gaps, and every ref
    edge must have a prediction.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise RecordError(f"{path} is empty")
    if rows[0][1] != HEADER:
        raise RecordError(f"{path} line {rows[0][0]}: header must read '{' '.join(HEADER)}'")

    values = {kind: {} for kind in KINDS}
    for number, fields in rows[1:]:
        where = f"{path} line {number}"
        if len(fields) != 3:
            raise RecordError(f"{where}: expected 3 fields, found {len(fields)}")
        kind, index, value = fields
        if kind not in values:
            raise RecordError(f"{where}: unknown kind '{kind}'")
        try:
            index = int(index)
            value = float(value)
        except ValueError:
            raise RecordError(f"{where}: unreadable number") from None
        if not np.isfinite(value):
            raise RecordError(f"{where}: value is not finite")
        if index in values[kind]:
            raise RecordError(f"{where}: {kind} index {index} given twice")
        values[kind][index] = value

    record = {}
    for kind, entries in values.items():
        if sorted(entries) != list(range(len(entries))):
            raise RecordError(f"{path}: {kind} indices are not 0 to {len(entries) - 1} without gaps")
        record[kind] = np.array([entries[i] for i in range(len(entries))])

    if len(record["tdco_s"]) != 1:
        raise RecordError(f"{path}: needs exactly one tdco_s line")
    record["tdco_s"] = float(record["tdco_s"][0])
    if not TDCO_RANGE_S[0] < record["tdco_s"] < TDCO_RANGE_S[1]:
        raise RecordError(f"{path}: DCO period {record['tdco_s']:.4g} s is outside 0.5 to 2 ns")
    if len(record["pred_periods"]) != len(record["ref_s"]):
        raise RecordError(f"{path}: {len(record['ref_s'])} ref edges but "
                          f"{len(record['pred_periods'])} predictions")
    return record


def pair_edges(ref, ckv):
    """Index of the ckv edge paired with each ref edge."""
    ref = np.asarray(ref, dtype=float)
    ckv = np.asarray(ckv, dtype=float)
    if len(ref) < 2:
        raise RecordError("fewer than two ref edges")
    if len(ckv) == 0:
        raise RecordError("no ckv edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(ckv) <= 0):
        raise RecordError("edge times are not increasing")

    period = np.median(np.diff(ref))
    if np.max(np.abs(np.diff(ref) - period)) > REF_JITTER_SHARE * period:
        raise RecordError("ref edges are not evenly spaced, so an edge is missing or extra")
    half = period / 2

    pairs = np.empty(len(ref), dtype=int)
    for k, edge in enumerate(ref):
        near = np.flatnonzero(np.abs(ckv - edge) < half)
        if len(near) == 0:
            raise RecordError(f"ref edge {k}: no ckv edge within half a reference period")
        if len(near) > 1:
            raise RecordError(f"ref edge {k}: {len(near)} ckv edges within half a reference period")
        pairs[k] = near[0]

    # an unpaired ckv edge inside the run is a divider glitch, not a spare
    inside = np.flatnonzero((ckv >= ref[0] - half) & (ckv <= ref[-1] + half))
    spare = np.setdiff1d(inside, pairs)
    if len(spare):
        raise RecordError(f"ckv edge {spare[0]} pairs with no ref edge")
    return pairs


def residue_ps(ref, ckv, pred, tdco):
    """Residual phase error of every cycle in ps, positive when ckv is late."""
    ref = np.asarray(ref, dtype=float)
    ckv = np.asarray(ckv, dtype=float)
    pred = np.asarray(pred, dtype=float)
    if len(pred) != len(ref):
        raise RecordError("one prediction is needed for every ref edge")
    pairs = pair_edges(ref, ckv)
    return (ckv[pairs] - ref - pred * tdco) * 1e12


def phase_error_ps(residue, cycles=SETTLE_CYCLES):
    residue = np.asarray(residue, dtype=float)
    if len(residue) < cycles:
        raise RecordError(f"{len(residue)} cycles, {cycles} needed for the phase error")
    tail = residue[-cycles:]
    return float(np.mean(np.abs(tail - tail.mean())))


def step_mismatch_pct(model, measured, cycles=STEP_CYCLES):
    # normalised by the model's own rms, so a loop whose bandwidth is off by
    # two cannot hide behind a large starting error
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if len(model) < cycles or len(measured) < cycles:
        raise RecordError(f"step comparison needs {cycles} cycles of model and transistors")
    model = model[:cycles]
    measured = measured[:cycles]
    scale = np.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise RecordError("model response is zero")
    return float(100 * np.sqrt(np.mean((model - measured) ** 2)) / scale)


def residue_jumps(residue, tdco_ps):
    """Cycles whose residue moves by more than half a DCO period from the one before."""
    steps = np.abs(np.diff(np.asarray(residue, dtype=float)))
    return int(np.count_nonzero(steps > tdco_ps / 2))


def figures(record):
    residue = residue_ps(record["ref_s"], record["ckv_s"], record["pred_periods"], record["tdco_s"])
    return {
        "phase_error_ps": phase_error_ps(residue),
        "step_mismatch_pct": step_mismatch_pct(record["model_ps"], residue),
        "residue_jumps": residue_jumps(residue, record["tdco_s"] * 1e12),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m measure.loop [RECORD]", file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop_record.txt")

    try:
        result = figures(read_record(path))
    except RecordError as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1

    print(f"phase_error_ps = {result['phase_error_ps']:.3f}")
    print(f"step_mismatch_pct = {result['step_mismatch_pct']:.2f}")
    print(f"residue_jumps = {result['residue_jumps']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
