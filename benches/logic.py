"""Logic bench: cocotb on Icarus, velspur_logic closed around the model's analog part and compared with the
model's logic mirror every cycle; prints failures, cases and unknown_outputs."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import ngspice

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cocotb"
sys.path.insert(0, str(TESTBENCH))

TOP = "logic_top"
MODULE = "logic_bench"
RESET_CASE = "reset"
OUTCOMES = ("passed", "failed")


def case_names():
    from cases import CASES
    return list(CASES)


def selected_cases(requested):
    """Cases in their file's order, the reset case always first."""
    names = case_names()
    unknown = sorted(set(requested) - set(names))
    if unknown:
        raise ngspice.BenchError(f"no such case: {', '.join(unknown)}")
    if not requested:
        return names
    return [name for name in names if name == RESET_CASE or name in requested]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ngspice.BenchError(f"{name} is not on the PATH")
    return path


def build(folder, rtl):
    sources = sorted(Path(rtl).glob("velspur_*.sv"))
    if not any(path.name == "velspur_logic.sv" for path in sources):
        raise ngspice.BenchError(f"no velspur_logic.sv in {rtl}")
    image = folder / "logic.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", TOP, "-o", str(image), *map(str, sources),
               str(TESTBENCH / f"{TOP}.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.is_file():
        raise ngspice.BenchError(f"iverilog failed:\n{(run.stdout + run.stderr).strip()}")
    return image


def environment(folder, cases):
    try:
        import cocotb_tools.config
        import find_libpython
    except ImportError as error:
        raise ngspice.BenchError(f"cocotb is not installed ({error})") from None
    libpython = os.environ.get("LIBPYTHON_LOC") or find_libpython.find_libpython()
    if not libpython:
        raise ngspice.BenchError("no libpython for cocotb")
    paths = [str(TESTBENCH), *sys.path]
    return dict(os.environ, LIBPYTHON_LOC=libpython, PYGPI_PYTHON_BIN=sys.executable, PYTHONPATH=os.pathsep.join(paths),
                COCOTB_TOPLEVEL=TOP, COCOTB_TEST_MODULES=MODULE, TOPLEVEL_LANG="verilog",
                COCOTB_RESULTS_FILE=str(folder / "results.xml"), VELSPUR_LOGIC_RECORD=str(folder / "record.jsonl"),
                VELSPUR_LOGIC_CASES=",".join(cases)), cocotb_tools.config


def simulate(folder, image, cases):
    for name in ("results.xml", "record.jsonl"):
        (folder / name).unlink(missing_ok=True)
    variables, config = environment(folder, cases)
    command = [tool("vvp"), "-M", str(config.libs_dir), "-m", config.lib_name("vpi", "icarus"), str(image)]
    # each case stops itself at its edge budget, so the run needs no wall-clock limit
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=variables, cwd=folder)
    if run.returncode != 0:
        tail = (folder / "run.log").read_text().strip().splitlines()[-20:]
        raise ngspice.BenchError(f"vvp exited with {run.returncode}:\n" + "\n".join(tail))
    for name in ("results.xml", "record.jsonl"):
        if not (folder / name).is_file():
            raise ngspice.BenchError(f"the simulation left no {name}")
    return (folder / "record.jsonl").read_text(), (folder / "results.xml").read_text()


def read_record(text):
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise ngspice.BenchError(f"record line {number} is not JSON") from None
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str) or "outcome" not in entry:
            raise ngspice.BenchError(f"record line {number} has no case or outcome")
        entries.append(entry)
    return entries


def read_results(text):
    """Failed or passed for each test that cocotb's xUnit file lists."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ngspice.BenchError(f"results.xml does not parse ({error})") from None
    results = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise ngspice.BenchError("a test in results.xml has no name")
        if name in results:
            raise ngspice.BenchError(f"test {name} is listed twice in results.xml")
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        results[name] = "failed" if failed else "passed"
    return results


def figures(record_text, results_text, cases):
    """failures, cases and unknown_outputs from the cases' record, checked against cocotb's own results.

    A case that did not finish, did not run or was not judged is an error, never a failed case."""
    entries = read_record(record_text)
    results = read_results(results_text)
    found = {}
    for entry in entries:
        name = entry["case"]
        if name in found:
            raise ngspice.BenchError(f"case {name} is recorded twice")
        found[name] = entry
    extra = sorted(set(found) - set(cases))
    if extra:
        raise ngspice.BenchError(f"cases recorded but not asked for: {', '.join(extra)}")
    for name in cases:
        entry = found.get(name)
        if entry is None:
            raise ngspice.BenchError(f"case {name} left no record (it did not run or did not finish)")
        if entry["outcome"] == "error":
            raise ngspice.BenchError(f"case {name} did not finish: {entry.get('message', '')}")
        if entry["outcome"] not in OUTCOMES:
            raise ngspice.BenchError(f"case {name} has outcome {entry['outcome']!r}")
        if results.get(name) != entry["outcome"]:
            raise ngspice.BenchError(f"case {name} is {entry['outcome']} in the record but "
                                     f"{results.get(name, 'missing')} in results.xml")
    unknown = found[RESET_CASE].get("unknown") if RESET_CASE in found else None
    if not isinstance(unknown, list):
        raise ngspice.BenchError("the reset case gives no list of unknown outputs")
    return {"failures": sum(found[name]["outcome"] == "failed" for name in cases), "cases": len(cases),
            "unknown_outputs": len(unknown)}


def summary(record_text):
    lines = []
    for entry in read_record(record_text):
        line = f"{entry['case']}: {entry['outcome']}"
        if "cycles" in entry:
            line += f", {entry['cycles']} edges, {entry.get('checks', 0)} checks"
        for key, value in entry.get("notes", {}).items():
            line += f", {key} {value}"
        for failure in entry.get("failures", []):
            line += f"\n    {failure}"
        lines.append(line)
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic.py")
    parser.add_argument("--case", action="append", default=[], help="run this case (and the reset case) only")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic sources")
    parser.add_argument("--folder", help="work folder (default: SIGNOFF_DIR or build/logic)")
    options = parser.parse_args(arguments)

    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    cases = selected_cases(options.case)
    image = build(folder, options.rtl)
    record_text, results_text = simulate(folder, image, cases)
    result = figures(record_text, results_text, cases)
    print(summary(record_text), file=sys.stderr)
    result["cpu_s"] = ngspice.cpu_seconds()
    return result


if __name__ == "__main__":
    ngspice.main(main)
