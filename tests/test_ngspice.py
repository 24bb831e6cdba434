import math
import shutil

import pytest

import ngspice
from ngspice import BenchError


def test_measures_reads_values_and_refuses_failures():
    log = "delay               =  1.234500e-10 targ=  2e-9 trig= 1e-9\nwidth = failed\n"
    assert ngspice.measures(log, "delay") == {"delay": pytest.approx(1.2345e-10)}
    with pytest.raises(BenchError, match="width failed"):
        ngspice.measures(log, "width")
    with pytest.raises(BenchError, match="no measure period"):
        ngspice.measures(log, "period")


def test_measures_refuses_a_value_that_is_not_finite():
    with pytest.raises(BenchError):
        ngspice.measures("gain = nan\n", "gain")


def test_crossings_of_a_known_ramp():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert ngspice.crossings(times, values, 0.25) == pytest.approx([0.25, 2.25])
    assert ngspice.crossings(times, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_table_reads_pairs_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 5\n 1 2 1 6\n")
    assert ngspice.table(good, 2) == [[0.0, 1.0], [1.0, 2.0], [5.0, 6.0]]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(BenchError, match="not numbers"):
        ngspice.table(bad)
    with pytest.raises(BenchError, match="missing"):
        ngspice.table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError, match="no data"):
        ngspice.table(empty)
    with pytest.raises(BenchError, match="columns"):
        ngspice.table(good, 3)


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        ngspice.Corner({})
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "ss"}
    corner = ngspice.Corner(environ)
    assert (corner.temp, corner.vdd) == (125.0, 1.71)
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(BenchError, match="temperature"):
        ngspice.Corner(environ)
    cells.unlink()
    with pytest.raises(BenchError, match="missing input"):
        ngspice.Corner(environ)


def test_report_prints_nothing_when_a_figure_is_bad(capsys):
    with pytest.raises(BenchError):
        ngspice.report({"range_ps": 400.0, "lsb_ps": float("nan")})
    assert capsys.readouterr().out == ""
    ngspice.report({"range_ps": 400.0})
    assert capsys.readouterr().out == "range_ps = 400\n"


def test_run_fails_on_a_broken_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be installed"
    with pytest.raises(BenchError):
        ngspice.run("broken deck\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n", "broken", tmp_path)


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    text = ngspice.run("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n",
                       "good", tmp_path)
    assert ngspice.measures(text, "vb") == {"vb": pytest.approx(0.75)}


def test_kit_cells_copies_only_the_named_cells(monkeypatch):
    text = ngspice.kit_cells("sky130_fd_sc_hd__buf_2")
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 ") and text.endswith(".ends")
    assert text.count(".subckt") == 1
    with pytest.raises(BenchError, match="holds no cell"):
        ngspice.kit_cells("sky130_fd_sc_hd__nosuchcell")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        ngspice.kit_cells("sky130_fd_sc_hd__buf_2")


def test_cubic_crossings_place_a_smooth_edge_between_samples():
    centre, width = 1.234e-9, 30e-12
    times = [index * 11e-12 for index in range(300)]
    values = [0.9 * (1 + math.tanh((time - centre) / width)) for time in times]
    found = ngspice.cubic_crossings(times, values, 0.9)
    assert len(found) == 1
    assert found[0] == pytest.approx(centre, abs=0.05e-12)


def test_cubic_crossings_ignore_falling_edges():
    times = [index * 10e-12 for index in range(200)]
    values = [1.8 if 0.5e-9 < time < 1.2e-9 else 0.0 for time in times]
    found = ngspice.cubic_crossings(times, values, 0.9)
    assert len(found) == 1
    assert 0.49e-9 < found[0] < 0.52e-9


def test_sample_interpolates_and_refuses_times_outside_the_run():
    times = [0.0, 1.0, 2.0]
    assert ngspice.sample(times, [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        ngspice.sample(times, [0.0, 1.0, 3.0], 2.5)


def test_main_adds_the_bench_cpu_time_and_keeps_a_bench_own(capsys):
    ngspice.main(lambda: {"gain_db": 12.5})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["gain_db"] == "12.5"
    assert float(printed["cpu_s"]) > 0
    ngspice.main(lambda: {"cpu_s": 7.0})
    assert capsys.readouterr().out.strip() == "cpu_s = 7"
