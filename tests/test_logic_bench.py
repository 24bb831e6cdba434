import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import closed_loop  # noqa: E402
import logic as bench  # noqa: E402
import ngspice  # noqa: E402
from cases import CASES  # noqa: E402


def record(*entries):
    return "".join(json.dumps(entry) + "\n" for entry in entries)


def results(**outcomes):
    cases = "".join(f'<testcase name="{name}" classname="logic_bench">'
                    + ('<failure message="x"/>' if outcome == "failed" else "") + "</testcase>"
                    for name, outcome in outcomes.items())
    return f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>'


def entry(name, outcome="passed", unknown=()):
    return {"case": name, "outcome": outcome, "cycles": 10, "checks": 1, "unknown": list(unknown), "failures": []}


def test_figures_count_failed_cases_and_unknown_outputs():
    text = record(entry("reset", "failed", ["lock", "ratio"]), entry("cold_31p25"), entry("short_dtc", "failed"))
    found = bench.figures(text, results(reset="failed", cold_31p25="passed", short_dtc="failed"),
                          ["reset", "cold_31p25", "short_dtc"])
    assert found == {"failures": 2, "cases": 3, "unknown_outputs": 2}

    text = record(entry("reset"), entry("cold_31p25", "failed"))
    found = bench.figures(text, results(reset="passed", cold_31p25="failed"), ["reset", "cold_31p25"])
    assert found == {"failures": 1, "cases": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("text, xml, message", [
    (record(entry("reset")), results(reset="passed", bad_writes="passed"), "bad_writes left no record"),
    (record(entry("reset"), {"case": "bad_writes", "outcome": "error", "message": "SimTimeoutError"}),
     results(reset="passed", bad_writes="failed"), "did not finish"),
    (record(entry("reset"), entry("bad_writes")), results(reset="passed", bad_writes="failed"), "in results.xml"),
    (record(entry("reset"), entry("bad_writes")), results(reset="passed"), "missing in results.xml"),
    (record(entry("reset"), entry("bad_writes"), entry("bad_writes")), results(reset="passed", bad_writes="passed"),
     "twice"),
    (record(entry("reset"), entry("bad_writes", "skipped")), results(reset="passed", bad_writes="passed"),
     "outcome"),
    (record(entry("reset"), entry("bad_writes")) + "{garbled\n", results(reset="passed", bad_writes="passed"),
     "not JSON"),
    (record(entry("reset"), {"outcome": "passed"}), results(reset="passed", bad_writes="passed"), "no case"),
    (record(entry("reset"), entry("bad_writes")), "<testsuites><testsuite>", "does not parse"),
    (record({"case": "reset", "outcome": "passed"}, entry("bad_writes")), results(reset="passed", bad_writes="passed"),
     "unknown outputs"),
    (record(entry("reset"), entry("bad_writes"), entry("loss_of_lock")), results(reset="passed", bad_writes="passed"),
     "not asked for"),
])
def test_figures_refuse_a_missing_unfinished_or_garbled_result(text, xml, message):
    with pytest.raises(ngspice.BenchError, match=message):
        bench.figures(text, xml, ["reset", "bad_writes"])


def test_cases_are_selected_in_order_with_the_reset_case_first():
    names = list(CASES)
    assert names[0] == "reset" and len(names) >= 6
    assert bench.selected_cases([]) == names
    assert bench.selected_cases(["short_dtc", "cold_30p5"]) == ["reset", "cold_30p5", "short_dtc"]
    with pytest.raises(ngspice.BenchError, match="no such case"):
        bench.selected_cases(["cold_29"])


def run_bench(arguments, capsys):
    """Exit code and output of the bench as its command runs it."""
    try:
        ngspice.main(lambda: bench.main(arguments))
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, capsys.readouterr()


def test_missing_simulator_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, output = run_bench(["--folder", str(tmp_path), "--case", "reset"], capsys)
    assert code == 1
    assert "iverilog is not on the PATH" in output.err
    assert "=" not in output.out


def test_compile_error_fails_without_figures(tmp_path, capsys):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "velspur_lockdetect.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    code, output = run_bench(["--folder", str(tmp_path / "run"), "--rtl", str(rtl), "--case", "reset"], capsys)
    assert code == 1
    assert "iverilog failed" in output.err
    assert "=" not in output.out


def test_simulation_that_cannot_start_its_tests_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "MODULE", "no_such_module")
    code, output = run_bench(["--folder", str(tmp_path), "--case", "reset"], capsys)
    assert code == 1
    assert "=" not in output.out


def test_case_past_its_budget_fails_the_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "hang_bench.py").write_text(
        "import cocotb\n"
        "from cocotb.triggers import Timer\n"
        "from logic_bench import make_test\n"
        "async def never(port):\n"
        "    await Timer(1, 'us')\n"
        "reset = cocotb.test(name='reset', timeout_time=100, timeout_unit='ns')(make_test('reset', never, 10))\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setattr(bench, "MODULE", "hang_bench")
    code, output = run_bench(["--folder", str(tmp_path / "run"), "--case", "reset"], capsys)
    assert code == 1
    assert "did not finish: stopped past its budget of 10 edges" in output.err
    assert "=" not in output.out


def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_reset_case_on_the_rtl(tmp_path, capsys):
    code, output = run_bench(["--folder", str(tmp_path), "--case", "reset"], capsys)
    assert code == 0
    printed = figures_printed(output.out)
    assert printed["failures"] == 0 and printed["cases"] == 1 and printed["unknown_outputs"] == 0
    assert printed["cpu_s"] > 0


def test_an_output_without_reset_is_a_failed_case_not_a_failed_run(tmp_path, capsys):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "velspur_logic.sv"
    text = source.read_text()
    assert "      ratio    <= 2'b01;\n" in text
    source.write_text(text.replace("      ratio    <= 2'b01;\n", "", 1))
    code, output = run_bench(["--folder", str(tmp_path / "run"), "--rtl", str(rtl), "--case", "reset"], capsys)
    assert code == 0
    printed = figures_printed(output.out)
    assert printed["failures"] == 1 and printed["unknown_outputs"] == 1
    assert "unknown outputs: ratio" in output.err


def run_case(name, port):
    """A case on a port that never suspends, run to its end without a simulator."""
    coroutine = CASES[name][0](port)
    try:
        coroutine.send(None)
    except StopIteration as stop:
        return stop.value.result()
    raise AssertionError(f"{name} suspended")


def test_case_passes_with_the_mirror_in_the_rtl_place():
    result = run_case("cold_31p25", closed_loop.MirrorPort())
    assert result["outcome"] == "passed", result["failures"]
    assert result["mismatches"] == 0
    assert result["notes"]["lock_edge"] <= 1000


def test_a_logic_one_window_slower_to_lock_differs_from_the_mirror():
    dut = closed_loop.logic.Logic()
    dut.lockdetect.WINDOWS = 3
    result = run_case("cold_31p25", closed_loop.MirrorPort(dut))
    assert result["outcome"] == "failed"
    assert result["mismatches"] > 0
    assert any("lock" in failure for failure in result["failures"])


class UnknownRatio(closed_loop.MirrorPort):
    def read(self):
        return dict(super().read(), ratio=None)


def test_unknown_output_is_counted_and_fails_the_case():
    result = run_case("reset", UnknownRatio())
    assert result["outcome"] == "failed"
    assert result["unknown"] == ["ratio"]


def test_short_dtc_expects_calibration_failed_not_lock_failed():
    result = run_case("short_dtc", closed_loop.MirrorPort())
    assert result["outcome"] == "passed", result["failures"]
    assert result["notes"]["searches"] == 1
