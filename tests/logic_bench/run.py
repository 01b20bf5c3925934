import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="logic bench: the logic closed around the plant in Icarus")
    parser.add_argument("--work", required=True, help="folder for the build and the results")
    parser.add_argument("--cases", default=None, help="comma-separated case names, all by default")
    parser.add_argument("--sources", default=str(ROOT / "logic"), help="folder of the logic's SystemVerilog")
    return parser.parse_args(argv)


def tally(results_xml, folder, names):
    """Failed checks of each case; a case that left no record or did not pass cocotb counts once more."""
    outcomes = {}
    tree = ElementTree.parse(results_xml)
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcomes[case.get("name")] = "failed" if failed else "skipped" if skipped else "passed"

    rows = []
    for name in names:
        record_path = folder / f"{name}.json"
        checks = []
        if record_path.exists():
            checks = json.loads(record_path.read_text())["checks"]
        missed = [check["check"] for check in checks if not check["passed"]]
        failures = len(missed)
        outcome = outcomes.get(name, "not run")
        if outcome != "passed":
            failures += 1
            missed.append(f"cocotb: {outcome}")
        if not checks:
            failures = max(failures, 1)
            if not missed:
                missed.append("no checks recorded")
        rows.append((name, len(checks), failures, missed))
    return rows


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    sys.path[:0] = [str(HERE), str(ROOT)]
    import cases
    from cocotb.runner import get_runner

    work = Path(arguments.work).resolve()
    folder = work / "results"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        old.unlink()

    names = cases.CASES if arguments.cases is None else arguments.cases.split(",")
    unknown = sorted(set(names) - set(cases.CASES))
    if unknown:
        print(f"logic bench: no case named {', '.join(unknown)}", file=sys.stderr)
        return 2
    sources = sorted(Path(arguments.sources).glob("*.sv"))
    if not sources:
        print(f"logic bench: no SystemVerilog in {arguments.sources}", file=sys.stderr)
        return 2

    runner = get_runner("icarus")
    runner.build(verilog_sources=[str(source) for source in sources], includes=[arguments.sources],
                 hdl_toplevel="watgro_logic", build_dir=str(work / "build"), always=True,
                 timescale=("1ps", "1ps"), build_args=["-DLOGIC_BENCH"])
    results_xml = work / "results.xml"
    runner.test(hdl_toplevel="watgro_logic", test_module="cases", testcase=",".join(names),
                build_dir=str(work / "build"), test_dir=str(work), results_xml=str(results_xml),
                extra_env={"LOGIC_RESULTS": str(folder), "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)] + sys.path)},
                seed=1)
    if not results_xml.exists():
        print("logic bench: cocotb wrote no results", file=sys.stderr)
        return 1

    rows = tally(results_xml, folder, names)
    for name, count, failures, missed in rows:
        print(f"case {name}: {count} checks, {failures} failed" + (f" ({'; '.join(missed)})" if missed else ""))
    print(f"failures = {sum(row[2] for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
