import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from velspur import agreement, logic, params  # noqa: E402
from velspur.loop import Oscillator  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop"
RECORDS = sorted(CASES.glob("*.txt"))
PERIOD = 10e-9


# the measure

def test_error_is_the_rms_difference_over_the_rms_of_the_transistor_run():
    transistor = numpy.array([8.0, 6.0, 4.0, 2.0, 0.0, -2.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0]) * 1e-12
    assert agreement.error_pct(transistor, transistor) == pytest.approx(0.0)
    assert agreement.error_pct(1.1 * transistor, transistor) == pytest.approx(10.0)
    assert agreement.error_pct(2 * transistor, transistor) == pytest.approx(100.0)
    assert agreement.error_pct(-transistor, transistor) == pytest.approx(200.0)
    shifted = transistor + 1e-12
    rms = math.sqrt(numpy.mean(transistor ** 2))
    assert agreement.error_pct(shifted, transistor) == pytest.approx(100 * 1e-12 / rms)


def test_error_is_not_symmetric_in_its_two_runs():
    small = numpy.full(12, 1e-12)
    large = numpy.full(12, 2e-12)
    assert agreement.error_pct(large, small) == pytest.approx(100.0)
    assert agreement.error_pct(small, large) == pytest.approx(50.0)


@pytest.mark.parametrize("trajectory", [None, [], [1e-12] * 11, ["1e-12"] * 11 + ["fast"], [1e-12] * 11 + [math.nan],
                                        [0.0] * 12, [[1e-12] * 12]])
def test_a_missing_short_or_garbled_trajectory_fails(trajectory):
    with pytest.raises(agreement.AgreementError):
        agreement.measured(trajectory)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(numpy.zeros(12), trajectory)


def test_a_model_of_another_length_or_with_a_lost_edge_fails():
    transistor = numpy.linspace(5e-12, -1e-12, 12)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(transistor[:-1], transistor)
    lost = transistor.copy()
    lost[7] = math.nan
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(lost, transistor)


# parameters from the bench's measurements

def linear_dtc(lsb=0.384e-12, offset=0.9e-9):
    codes = list(range(0, 2047, 64)) + [2047]
    return codes, [offset + code * lsb for code in codes]


def bench_parameters(dco_hz=3.125e9, gain=31e3, lag=agreement.FINE_LAG_S):
    codes, delays = linear_dtc()
    return agreement.parameters("tt", 27.0, (8, 22, 553), dco_hz, gain, 2.5e6, codes, delays, 170e-12,
                                fine_lag_s=lag)


def test_parameters_hold_the_measured_frequency_and_gain_at_the_presets():
    oscillator = Oscillator(bench_parameters(3.1251e9, 31e3).dco)
    assert oscillator.frequency(8, 22, 553) == pytest.approx(3.1251e9, abs=100)
    assert oscillator.frequency(8, 22, 563) - oscillator.frequency(8, 22, 553) == pytest.approx(310e3, rel=0.01)
    assert oscillator.frequency(8, 23, 553) - oscillator.frequency(8, 22, 553) == pytest.approx(2.5e6, rel=0.01)
    lowered = Oscillator(bench_parameters(3.1249e9, 15.5e3).dco)
    assert lowered.frequency(8, 22, 563) - lowered.frequency(8, 22, 553) == pytest.approx(155e3, rel=0.01)


@pytest.mark.parametrize("change", [{"dco_hz": math.nan}, {"dco_hz": "3.1e9"}, {"fine_gain_hz": -31e3},
                                    {"dtc_delays_s": ["late"] * 34}, {"dtc_codes": [0, 1024]}])
def test_garbled_measurements_fail(change):
    codes, delays = linear_dtc()
    values = {"dco_hz": 3.125e9, "fine_gain_hz": 31e3, "dtc_codes": codes, "dtc_delays_s": delays}
    values.update(change)
    with pytest.raises(agreement.AgreementError):
        agreement.parameters("tt", 27.0, (8, 22, 553), values["dco_hz"], values["fine_gain_hz"], 2.5e6,
                             values["dtc_codes"], values["dtc_delays_s"], 170e-12)


def test_the_model_starts_from_the_given_error_and_ramps_back():
    parameter_set = bench_parameters()
    table = [round(index / 16 * 320e-12 / 0.384e-12) for index in range(17)]
    model = agreement.response(parameter_set, 31.25, 8e-12, 12, (8, 22, 553), table, 31e3)
    assert model[0] == pytest.approx(8e-12, abs=1e-15)
    assert model[6] < model[1] - 5e-12
    mirrored = agreement.response(parameter_set, 31.25, -8e-12, 12, (8, 22, 553), table, 31e3)
    assert mirrored[6] > mirrored[1] + 5e-12


# recorded transistor runs

class Later(logic.Logic):
    """The logic with one more edge of latency on the decision: a test-side change, never a product switch."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.held = 0

    def fall(self, late, ckdiv_edges=0):
        previous, self.held = self.held, late
        super().fall(previous, ckdiv_edges)


def record_pct(path, lag=agreement.FINE_LAG_S):
    fields = agreement.load(path)
    bands = tuple(int(fields[key]) for key in ("coarse", "medium", "fine"))
    parameter_set = agreement.parameters(
        fields["corner"], float(fields["temperature_c"]), bands, float(fields["transistor_dco_hz"]),
        float(fields["fine_gain_hz"]), float(fields["medium_step_hz"]), fields["dtc_codes"].split(),
        [float(delay) * 1e-12 for delay in fields["dtc_delays_ps"].split()], float(fields["divider_delay_s"]),
        fine_lag_s=lag)
    errors = [float(error) * 1e-12 for error in fields["transistor_errors_ps"].split()]
    table = [int(entry) for entry in fields["table"].split()]
    return agreement.compare(parameter_set, float(fields["word"]), errors, bands, table, float(fields["fine_gain_hz"]))[0]


def test_the_record_reader_gives_the_same_figure():
    for path in RECORDS:
        assert agreement.from_record(agreement.load(path))[0] == pytest.approx(record_pct(path))


def test_recorded_runs_are_present():
    assert RECORDS, f"no recorded loop runs in {CASES}"
    for path in RECORDS:
        assert path.read_text().startswith("# made by "), f"{path.name} does not name the run that made it"


# recorded runs that the model misses, each with its cause
MISSES = {
    "ff": "the run starts only 2.2 ps off, its preset fine code 576 sits on a segment carry of the fine bank, and "
          "the model, 0.2 to 0.4 ps off from cycle 2, decides the other way at cycle 9 (-0.34 against +0.05 ps)",
    "ss": "started 5.3 ps off, the model follows the ramp within 0.2 ps to the first crossing, undershoots 0.67 ps "
          "less at cycle 6 (-1.39 against -2.06 ps) and then decides the other way in the limit cycle",
}


@pytest.mark.parametrize("path", [pytest.param(path, marks=pytest.mark.xfail(path.stem in MISSES, strict=True,
                                                                             reason=MISSES.get(path.stem, "")))
                                  for path in RECORDS], ids=[path.stem for path in RECORDS])
def test_the_model_agrees_with_the_recorded_run(path):
    assert record_pct(path) < agreement.LIMIT_PCT


@pytest.mark.parametrize("path", RECORDS, ids=[path.stem for path in RECORDS])
def test_one_more_edge_of_logic_latency_fails(path, monkeypatch):
    monkeypatch.setattr(logic, "Logic", Later)
    assert record_pct(path) > agreement.LIMIT_PCT


# the fine code reaching the DCO one reference period later or earlier moves every decision's effect by a cycle
@pytest.mark.parametrize("path", RECORDS, ids=[path.stem for path in RECORDS])
@pytest.mark.parametrize("shift", [PERIOD, -PERIOD], ids=["later", "earlier"])
def test_one_cycle_more_or_less_latency_fails(path, shift):
    assert record_pct(path, agreement.FINE_LAG_S + shift) > agreement.LIMIT_PCT


def test_a_record_without_its_trajectory_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.load(tmp_path / "absent.txt")
    text = RECORDS[0].read_text()
    lines = text.splitlines()
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line for line in lines if not line.startswith("transistor_errors_ps")) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.load(missing)
    for name, replace in (("short", lambda values: values[:8]), ("garbled", lambda values: values[:-1] + ["x"])):
        changed = []
        for line in lines:
            if line.startswith("transistor_errors_ps"):
                values = line.split()[1:]
                line = "transistor_errors_ps " + " ".join(replace(values))
            changed.append(line)
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(changed) + "\n")
        with pytest.raises(agreement.AgreementError):
            agreement.from_record(agreement.load(path))


def test_the_command_prints_the_figure_or_fails(tmp_path, capsys):
    assert agreement.main([str(RECORDS[0])]) == 0
    assert capsys.readouterr().out.startswith("model_error_pct = ")
    assert agreement.main([str(tmp_path / "absent.txt")]) == 1
    assert "model_error_pct" not in capsys.readouterr().out


def test_parameters_check_their_own_set():
    parameter_set = bench_parameters()
    assert isinstance(parameter_set, params.Parameters)
    assert parameter_set.detector_offset_s == agreement.DETECTOR_OFFSET_S
    assert parameter_set.dco.fine_lag_s == agreement.FINE_LAG_S
    assert sorted(parameter_set.divider_delay_s) == [30, 31, 32]
