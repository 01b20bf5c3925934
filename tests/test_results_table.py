import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_rows_by_corner_and_samples():
    values = results_table.read_values(ROOT / "tests/cases/results_run/spec/values.csv")
    limits = results_table.read_rows(ROOT / "signoff/watgro.limits.toml")
    text = results_table.table(limits, values, "a test run")
    assert "| dco_high | at least 1.1 GHz | 1.46 | 1.2 |  | 1.05 |  | schematic |" in text
    assert "| vernier_step | 8 to 12 ps | 9.5 to 10.5 |  |  |  |  | schematic |" in text
    assert "| jitter | at most 15 ps |  | 12.3 |  |  |  | model on schematic blocks |" in text
    assert "| logic_bench | at most 0 | 3 |  |  |  |  | RTL |" in text
    assert "| lock | at most 30 ps |  |  |  |  |  | no value |" in text


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(ROOT / "tests/cases/results_garbled/spec/values.csv")
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "values.csv")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    run = ROOT / "tests/cases/results_run"
    with pytest.raises(ValueError):
        results_table.main(["results_table.py", str(run), "a test run", str(readme)])
