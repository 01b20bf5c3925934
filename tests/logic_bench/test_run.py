import json
import shutil
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run

CASES = Path(__file__).resolve().parents[1] / "cases"


def tally(folder, names):
    return {name: (count, failures) for name, count, failures, _ in
            run.tally(folder / "results.xml", folder / "results", names)}


def test_failed_checks_add_up():
    rows = tally(CASES / "logic_tally", ["steady", "drifting", "crashed", "absent"])
    assert rows["steady"] == (3, 0)
    assert rows["drifting"] == (3, 2)
    # a case that failed in cocotb with no record, and one that never ran, count once each
    assert rows["crashed"] == (0, 1)
    assert rows["absent"] == (0, 1)


def test_case_failed_in_cocotb_with_passing_checks_counts(tmp_path):
    shutil.copytree(CASES / "logic_tally", tmp_path / "copy")
    folder = tmp_path / "copy"
    record = json.loads((folder / "results" / "steady.json").read_text())
    (folder / "results" / "crashed.json").write_text(json.dumps(dict(record, case="crashed")))
    assert tally(folder, ["crashed"])["crashed"] == (3, 1)


def test_case_failed_in_cocotb_after_a_failed_check_counts_both(tmp_path):
    shutil.copytree(CASES / "logic_tally", tmp_path / "copy")
    folder = tmp_path / "copy"
    record = json.loads((folder / "results" / "drifting.json").read_text())
    (folder / "results" / "crashed.json").write_text(json.dumps(dict(record, case="crashed")))
    assert tally(folder, ["crashed"])["crashed"] == (3, 3)


def test_garbled_results_fail():
    folder = CASES / "logic_tally_garbled"
    with pytest.raises(ParseError):
        run.tally(folder / "results.xml", folder / "results", ["steady"])


def test_garbled_record_fails(tmp_path):
    shutil.copytree(CASES / "logic_tally", tmp_path / "copy")
    folder = tmp_path / "copy"
    shutil.copy(CASES / "logic_tally_garbled" / "results" / "steady.json", folder / "results" / "steady.json")
    with pytest.raises(json.JSONDecodeError):
        run.tally(folder / "results.xml", folder / "results", ["steady"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.tally(tmp_path / "results.xml", tmp_path, ["steady"])


def test_unknown_case_is_refused(tmp_path, capsys):
    pytest.importorskip("cocotb")
    assert run.main(["--work", str(tmp_path), "--cases", "no_such_case"]) == 2
