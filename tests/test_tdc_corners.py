import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tdc_corners  # noqa: E402

LOGS = {"tt": (11.029, 4.444, 4), "ss_hot": (12.5, 4.778, 3), "ff_cold": (10.135, 4.361, 5)}


def write_logs(folder, logs=LOGS, extra=""):
    for corner, (step, zero, code) in logs.items():
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(
            f"trim_code = {code}\nvernier_inl_steps = 0.3\nvernier_step_input_ps = {step}\n"
            f"vernier_zero_stages = {zero}\n{extra}")


def test_table_holds_each_corner_in_order(tmp_path):
    write_logs(tmp_path)
    lines = tdc_corners.table(tmp_path, "a run").splitlines()
    assert lines[0].startswith("# written by scripts/tdc_corners.py") and "a run" in lines[0]
    assert lines[1] == "corner vernier_step_input_ps vernier_zero_stages trim_code"
    assert lines[2:] == ["tt 11.029 4.444 4", "ss_hot 12.5 4.778 3", "ff_cold 10.135 4.361 5"]


def test_a_missing_corner_or_figure_fails(tmp_path):
    write_logs(tmp_path, {"tt": LOGS["tt"], "ss_hot": LOGS["ss_hot"]})
    with pytest.raises(OSError):
        tdc_corners.table(tmp_path, "a run")
    (tmp_path / "ff_cold").mkdir()
    (tmp_path / "ff_cold" / "command.log").write_text("vernier_step_input_ps = 10.1\n")
    with pytest.raises(ValueError, match="0 values of vernier_zero_stages"):
        tdc_corners.table(tmp_path, "a run")


def test_a_figure_printed_twice_fails(tmp_path):
    write_logs(tmp_path, extra="vernier_step_input_ps = 9.9\n")
    with pytest.raises(ValueError, match="2 values of vernier_step_input_ps"):
        tdc_corners.table(tmp_path, "a run")
