import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402

RATE = 100e6
CARRIER = 3.125e9


def tuning_text(skip=None, bad=None):
    rows = ["coarse,medium,fine,frequency_hz"]
    for coarse in range(16):
        for medium in (0, 31):
            if (coarse, medium) == skip:
                continue
            value = "2.9e9x" if (coarse, medium) == bad else f"{2.8e9 + coarse * 4e7 + medium * 2e6:.6e}"
            rows.append(f"{coarse},{medium},512,{value}")
    return "\n".join(rows) + "\n"


def write_dco(spec, name="dco_tt_-40", tuning=None, carries="from,to,step_hz\n0,1,26000\n511,512,66000\n"):
    folder = spec / "dco" / name.replace("dco_", "").replace("_", "_temp_", 1) / name
    folder.mkdir(parents=True)
    (folder / "tuning.csv").write_text(tuning_text() if tuning is None else tuning)
    if carries is not None:
        (folder / "carries.csv").write_text(carries)
    return folder


def test_white_density_level():
    # white time error of 1 ps rms a sample at 100 MHz spreads 2 sigma^2 / fs over 0 to fs/2
    error = numpy.random.default_rng(3).normal(0.0, 1e-12, 32768)
    frequencies, density = plots.density(error, RATE)
    assert numpy.mean(density) == pytest.approx(2e-24 / RATE, rel=0.05)
    assert frequencies[0] == pytest.approx(RATE / 32768)


def test_tone_power():
    count = 8192
    offset = 200 * RATE / count
    error = 0.5e-12 * numpy.sin(2 * numpy.pi * offset * numpy.arange(count) / RATE)
    frequencies, density = plots.density(error, RATE)
    assert numpy.sum(density) * RATE / count == pytest.approx(0.5e-12 ** 2 / 2, rel=0.02)
    assert frequencies[numpy.argmax(density)] == pytest.approx(offset)


def test_density_needs_finite_samples():
    with pytest.raises(plots.PlotError):
        plots.density(numpy.zeros(10), RATE)
    with pytest.raises(plots.PlotError):
        plots.density(numpy.full(1024, numpy.nan), RATE)


def test_phase_noise_of_white_jitter():
    # 1 ps rms at 100 MHz on a 3.125 GHz carrier: 0.5 (2 pi f)^2 2e-32 = -114.14 dBc/Hz
    assert plots.phase_noise_dbc(2e-24 / RATE, CARRIER) == pytest.approx(-114.14, abs=0.02)
    assert plots.phase_noise_dbc(4e-24 / RATE, CARRIER) == pytest.approx(-111.13, abs=0.02)


def test_log_average():
    frequencies = numpy.arange(1, 1001) * 1e3
    values = numpy.where(frequencies < 1e5, 1.0, 3.0)
    centres, means = plots.log_average(frequencies, values, 1e4, 1e6, per_decade=1)
    assert centres == pytest.approx([math.sqrt(1e9), math.sqrt(1e11)])
    assert means == pytest.approx([1.0, 3.0])
    centres, _ = plots.log_average(frequencies, values, 1e2, 1e6, per_decade=1)
    assert len(centres) == 3


def test_tuning_reads_every_band(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(tuning_text())
    bands = plots.read_tuning(path)
    assert bands[3, 31] == pytest.approx(2.8e9 + 3 * 4e7 + 31 * 2e6)


@pytest.mark.parametrize("text", [tuning_text(skip=(7, 31)), tuning_text(bad=(2, 0)), "", "coarse,medium\n1,0\n"])
def test_garbled_tuning_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_tuning(path)


def test_missing_tuning_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_tuning(tmp_path / "tuning.csv")


def test_carry_must_be_one_code(tmp_path):
    path = tmp_path / "carries.csv"
    path.write_text("from,to,step_hz\n511,513,66000\n")
    with pytest.raises(plots.PlotError):
        plots.read_carries(path)


def test_dco_points_order_and_partial_data(tmp_path):
    write_dco(tmp_path, "dco_tt_125")
    write_dco(tmp_path, "dco_ss_-40")
    run = plots.Run(tmp_path, "0123abc")
    assert [(corner, temperature) for corner, temperature, _, _ in plots.dco_points(run)] == [("ss", -40),
                                                                                             ("tt", 125)]
    write_dco(tmp_path, "dco_ff_-40", carries=None)
    with pytest.raises(plots.PlotError, match="carries.csv"):
        plots.dco_points(run)


def test_record(tmp_path):
    path = tmp_path / "loop_record.txt"
    path.write_text("settling_errors_ps 30.0 -1.5 0.25\ncoarse 8\n")
    record = plots.read_record(path)
    assert plots.errors_of(record, "settling_errors_ps", path) == [30.0, -1.5, 0.25]
    with pytest.raises(plots.PlotError):
        plots.errors_of(record, "transistor_errors_ps", path)
    path.write_text("settling_errors_ps 30.0 x\n")
    with pytest.raises(plots.PlotError):
        plots.errors_of(plots.read_record(path), "settling_errors_ps", path)
    path.write_text("settling_errors_ps\n")
    with pytest.raises(plots.PlotError):
        plots.read_record(path)


@dataclass
class Tone:
    level_dbc: float


@dataclass
class Point:
    word: float
    tone: Tone


def test_worst_point_in_both_orders():
    low, high, none = Point(31.01, Tone(-60.0)), Point(30.99, Tone(-50.0)), Point(31.13, Tone(-math.inf))
    assert plots.worst_point([low, high, none]) is high
    assert plots.worst_point([none, high, low]) is high


def test_commit_must_be_given_outside_git(tmp_path):
    with pytest.raises(plots.PlotError, match="--commit"):
        plots.run_of(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.run_of(tmp_path, "not-a-commit")
    assert plots.run_of(tmp_path, "0ec733a892d2").commit == "0ec733a"


def test_no_plot_from_partial_data(tmp_path, capsys):
    spec, out = tmp_path / "spec", tmp_path / "img"
    write_dco(spec)
    record = spec / "loop" / "tt" / "loop_record.txt"
    record.parent.mkdir(parents=True)
    record.write_text("settling_errors_ps 30.0 20.0\n")
    assert plots.main([str(spec), "--commit", "0123abc", "--out", str(out)]) == 1
    assert "transistor_errors_ps" in capsys.readouterr().err
    assert not out.exists()


def test_missing_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), "--commit", "0123abc", "--out", str(tmp_path / "img")]) == 1
    assert "no build folder" in capsys.readouterr().err


def test_missing_parameters_fail(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_dco(spec)
    record = spec / "loop" / "tt" / "loop_record.txt"
    record.parent.mkdir(parents=True)
    record.write_text("settling_errors_ps 30.0 20.0\ntransistor_errors_ps 5.0 3.8\n")
    assert plots.main([str(spec), "--commit", "0123abc", "--out", str(tmp_path / "img")]) == 1
    assert "parameters.json" in capsys.readouterr().err


def test_spur_limits(tmp_path):
    assert plots.spur_limits() == {"dpd": -45.0, "fallback": -35.0}
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "spur_dpd"\nmax = -45\n')
    with pytest.raises(plots.PlotError):
        plots.spur_limits(path)
    path.write_text('[[spec]]\nname = "spur_dpd"\nmax = "x"\n[[spec]]\nname = "spur_fallback"\nmax = -35\n')
    with pytest.raises(plots.PlotError):
        plots.spur_limits(path)
