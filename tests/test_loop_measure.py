import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TREF = 20e-9
TDCO = 0.995e-9


def edges(residue_ps, pred=None):
    n = len(residue_ps)
    ref = 100e-9 + TREF * np.arange(n)
    if pred is None:
        pred = ((0.37 * np.arange(n)) % 1.0) * 1.6 - 0.8
    ckv = ref + pred * TDCO + np.asarray(residue_ps) * 1e-12
    return ref, ckv, pred


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def write_record(path, ref, ckv, pred, model, tdco=TDCO):
    lines = ["kind index value", f"tdco_s 0 {tdco:.6e}"]
    lines += [f"ref_s {i} {t:.12e}" for i, t in enumerate(ref)]
    lines += [f"ckv_s {i} {t:.12e}" for i, t in enumerate(ckv)]
    lines += [f"pred_periods {i} {p:.9f}" for i, p in enumerate(pred)]
    lines += [f"model_ps {i} {m:.6f}" for i, m in enumerate(model)]
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_clean_record_figures():
    result = run_cli(CASES / "loop_record_clean.txt")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["phase_error_ps"]) == pytest.approx(9.0, abs=0.01)
    assert float(printed["step_mismatch_pct"]) == pytest.approx(10.0, abs=0.01)
    assert int(printed["residue_jumps"]) == 0


def test_residue_sign_and_prediction():
    wanted = np.array([30.0, -45.0, 12.0, 80.0])
    ref, ckv, pred = edges(wanted, pred=np.array([0.9, -0.9, 0.5, -0.2]))
    assert loop.residue_ps(ref, ckv, pred, TDCO) == pytest.approx(wanted, abs=1e-3)
    # prediction with the wrong sign moves every cycle by twice its phase
    wrong = loop.residue_ps(ref, ckv, -pred, TDCO)
    assert wrong - wanted == pytest.approx(2 * pred * TDCO * 1e12, abs=1e-3)


def test_nearest_edge_either_side():
    ref, ckv, pred = edges(np.zeros(3), pred=np.zeros(3))
    ckv = ckv + np.array([-4e-9, 4e-9, -9.9e-9])
    assert loop.pair_edges(ref, ckv).tolist() == [0, 1, 2]
    assert loop.residue_ps(ref, ckv, pred, TDCO) == pytest.approx([-4000, 4000, -9900], abs=1e-3)


def test_phase_error_is_deviation_from_mean():
    tail = 40 + 10 * (-1.0) ** np.arange(16)
    assert loop.phase_error_ps(np.concatenate([np.full(30, 500.0), tail])) == pytest.approx(10.0)
    assert loop.phase_error_ps(tail + 300) == pytest.approx(10.0)


def test_frequency_error_raises_phase_error():
    locked = 5 * (-1.0) ** np.arange(50)
    drifting = locked + 4.0 * np.arange(50)
    clean = loop.phase_error_ps(loop.residue_ps(*edges(locked), TDCO))
    slow = loop.phase_error_ps(loop.residue_ps(*edges(drifting), TDCO))
    assert clean == pytest.approx(5.0, abs=1e-3)
    assert slow > 3 * clean


def test_lost_cycle_counts_one_jump():
    residue = np.zeros(50)
    residue[30:] += TDCO * 1e12
    assert loop.residue_jumps(residue, TDCO * 1e12) == 1
    assert loop.residue_jumps(np.zeros(50), TDCO * 1e12) == 0


# step comparison

def test_bandwidth_off_by_two_fails_agreement():
    k = np.arange(40)
    model = 200 * np.exp(-k / 4)
    measured = 200 * np.exp(-k / 8)
    plan_pct = 100 * np.sqrt(np.mean((model - measured) ** 2)) / 200
    assert plan_pct < 20
    assert loop.step_mismatch_pct(model, measured) > 20
    assert loop.step_mismatch_pct(measured, model) > 20


def test_gain_and_sign_errors_fail_agreement():
    k = np.arange(40)
    model = 200 * np.exp(-k / 4)
    assert loop.step_mismatch_pct(model, model) == pytest.approx(0.0)
    assert loop.step_mismatch_pct(model, 0.9 * model) == pytest.approx(10.0)
    assert loop.step_mismatch_pct(model, 2 * model) == pytest.approx(100.0)
    assert loop.step_mismatch_pct(model, 0.5 * model) == pytest.approx(50.0)
    assert loop.step_mismatch_pct(model, -model) == pytest.approx(200.0)


def test_step_needs_forty_cycles():
    with pytest.raises(loop.RecordError):
        loop.step_mismatch_pct(np.ones(39), np.ones(50))


# bad edges

def test_missing_ckv_edge_fails():
    ref, ckv, pred = edges(np.zeros(50))
    with pytest.raises(loop.RecordError, match="no ckv edge"):
        loop.residue_ps(ref, np.delete(ckv, 20), pred, TDCO)


def test_extra_ckv_edge_fails():
    ref, ckv, pred = edges(np.zeros(50))
    extra = np.sort(np.append(ckv, ckv[20] + 3e-9))
    with pytest.raises(loop.RecordError, match="2 ckv edges"):
        loop.residue_ps(ref, extra, pred, TDCO)


def test_unpaired_ckv_edge_fails():
    ref, ckv, pred = edges(np.zeros(50))
    ref[21:] += 0.8e-9
    ckv[21:] += 0.8e-9
    extra = np.sort(np.append(ckv, ref[20] + 10.4e-9))
    with pytest.raises(loop.RecordError, match="pairs with no ref edge"):
        loop.pair_edges(ref, extra)


def test_ckv_half_period_away_fails():
    ref, ckv, pred = edges(np.zeros(50))
    ckv[20:] += 10.5e-9
    with pytest.raises(loop.RecordError):
        loop.residue_ps(ref, ckv, pred, TDCO)


def test_missing_ref_edge_fails():
    ref, ckv, pred = edges(np.zeros(50))
    with pytest.raises(loop.RecordError, match="evenly spaced"):
        loop.pair_edges(np.delete(ref, 20), ckv)


def test_missing_edge_in_file_exits_nonzero(tmp_path):
    ref, ckv, pred = edges(np.zeros(50))
    path = write_record(tmp_path / "record.txt", ref, np.delete(ckv, 20), pred, np.ones(50))
    result = run_cli(path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# bad files

@pytest.mark.parametrize("name", ["loop_record_empty.txt", "loop_record_garbled.txt",
                                  "loop_record_absent.txt"])
def test_bad_file_exits_nonzero(name):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.loop" in result.stderr


def test_file_errors(tmp_path):
    ref, ckv, pred = edges(np.zeros(50))
    good = write_record(tmp_path / "good.txt", ref, ckv, pred, np.ones(50)).read_text().splitlines()

    cases = {
        "header": good[1:],
        "gap": [line for line in good if line != good[10]],
        "no_model": [line for line in good if not line.startswith("model_ps")],
        "short_prediction": [line for line in good if line != f"pred_periods 49 {pred[49]:.9f}"],
        "unit_slip": [good[0], "tdco_s 0 995"] + good[2:],
        "fields": good + ["ref_s 50"],
        "kind": good + ["ckv_ps 0 1"],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(loop.RecordError):
            loop.figures(loop.read_record(path))
