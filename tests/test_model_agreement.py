import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from velspur import agreement, logic, loop, params  # noqa: E402
from velspur.loop import Oscillator  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop"
RECORDS = sorted(CASES.glob("*.txt"))
PERIOD = 10e-9
HIGH_PERIODS = 15.14

# the records predate the divider's high time, so each gets the div bench's figure at its corner and temperature
RECORD_HIGH_PERIODS = {"ff": 2.02, "ss": 3.08, "tt": 2.15}


def load(path, record=None):
    """A committed record, or a copy of the committed record named by record."""
    corner = Path(record or path).stem
    return agreement.load(path, {"divider_high_periods": RECORD_HIGH_PERIODS[corner]})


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
                                HIGH_PERIODS, fine_lag_s=lag)


def test_parameters_hold_the_measured_frequency_and_gain_at_the_presets():
    oscillator = Oscillator(bench_parameters(3.1251e9, 31e3).dco)
    assert oscillator.frequency(8, 22, 553) == pytest.approx(3.1251e9, abs=100)
    assert oscillator.frequency(8, 22, 563) - oscillator.frequency(8, 22, 553) == pytest.approx(310e3, rel=0.01)
    assert oscillator.frequency(8, 23, 553) - oscillator.frequency(8, 22, 553) == pytest.approx(2.5e6, rel=0.01)
    lowered = Oscillator(bench_parameters(3.1249e9, 15.5e3).dco)
    assert lowered.frequency(8, 22, 563) - lowered.frequency(8, 22, 553) == pytest.approx(155e3, rel=0.01)


@pytest.mark.parametrize("change", [{"dco_hz": math.nan}, {"dco_hz": "3.1e9"}, {"fine_gain_hz": -31e3},
                                    {"dtc_delays_s": ["late"] * 34}, {"dtc_codes": [0, 1024]}, {"high": math.nan},
                                    {"high": "15"}, {"high": 0.0}, {"high": 31.0}])
def test_garbled_measurements_fail(change):
    codes, delays = linear_dtc()
    values = {"dco_hz": 3.125e9, "fine_gain_hz": 31e3, "dtc_codes": codes, "dtc_delays_s": delays,
              "high": HIGH_PERIODS}
    values.update(change)
    with pytest.raises(agreement.AgreementError):
        agreement.parameters("tt", 27.0, (8, 22, 553), values["dco_hz"], values["fine_gain_hz"], 2.5e6,
                             values["dtc_codes"], values["dtc_delays_s"], 170e-12, values["high"])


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


def record_pct(path, shift=0.0):
    """model_error_pct of a record, with the fine lag moved by shift."""
    original = agreement.parameters

    def shifted(*arguments, fine_lag_s=agreement.FINE_LAG_S, **options):
        return original(*arguments, fine_lag_s=fine_lag_s + shift, **options)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(agreement, "parameters", shifted)
        return agreement.from_record(load(path))[0]


def record_inputs(fields):
    return (fields["corner"], float(fields["temperature_c"]), tuple(int(fields[key]) for key in ("coarse", "medium", "fine")))


def test_the_record_reader_gives_the_same_figure():
    for path in RECORDS:
        fields = load(path)
        corner, temperature, bands = record_inputs(fields)
        common = ([float(delay) * 1e-12 for delay in fields["dtc_delays_ps"].split()], float(fields["divider_delay_s"]),
                  RECORD_HIGH_PERIODS[path.stem], float(fields["word"]),
                  [float(error) * 1e-12 for error in fields["transistor_errors_ps"].split()],
                  [int(entry) for entry in fields["table"].split()])
        pct, _ = agreement.compare_blocks(
            corner, temperature, bands, agreement.pairs(fields["fine_bench_hz"]), float(fields["fine_gain_hz"]),
            float(fields["medium_step_hz"]), fields["dtc_codes"].split(), *common,
            float(fields["fine_bench_lag_ps"]) * 1e-12,
            [float(value) * 1e-12 for value in fields["reference_drift_ps"].split()],
            [float(value) for value in fields["dco_drift_hz"].split()])
        assert agreement.from_record(fields)[0] == pytest.approx(pct)
        assert record_pct(path) == pytest.approx(pct)
        fitted, _ = agreement.compare_run(
            corner, temperature, bands, float(fields["transistor_dco_hz"]), float(fields["fine_gain_hz"]),
            float(fields["medium_step_hz"]), fields["dtc_codes"].split(), *common,
            [float(step) * 1e-12 for step in fields["transistor_fine_steps_ps"].split()],
            float(fields["transistor_ckdtc_hz"]), agreement.pairs(fields["transistor_fine_hz"]))
        assert agreement.fitted_from_record(fields)[0] == pytest.approx(fitted)


def test_recorded_runs_are_present():
    assert RECORDS, f"no recorded loop runs in {CASES}"
    for path in RECORDS:
        assert path.read_text().startswith("# made by "), f"{path.name} does not name the run that made it"


# recorded runs that the model misses, each with its cause
MISSES = {}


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
    assert record_pct(path, shift) > agreement.LIMIT_PCT


def test_a_record_without_its_trajectory_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.load(tmp_path / "absent.txt")
    text = RECORDS[0].read_text()
    lines = text.splitlines()
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line for line in lines if not line.startswith("transistor_errors_ps")) + "\n")
    with pytest.raises(agreement.AgreementError, match="transistor_errors_ps"):
        load(missing, RECORDS[0])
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
            agreement.from_record(load(path, RECORDS[0]))


def test_the_command_prints_the_figure_or_fails(tmp_path, capsys):
    high = RECORD_HIGH_PERIODS[RECORDS[0].stem]
    assert agreement.main([str(RECORDS[0]), "--divider-high-periods", str(high)]) == 0
    assert capsys.readouterr().out.startswith("model_error_pct = ")
    assert agreement.main([str(tmp_path / "absent.txt")]) == 1
    assert "model_error_pct" not in capsys.readouterr().out
    assert agreement.main([str(RECORDS[0])]) == 1
    assert "divider_high_periods" in capsys.readouterr().err


def test_a_record_without_the_divider_high_time_fails_and_one_with_it_takes_its_own(tmp_path):
    with pytest.raises(agreement.AgreementError, match="divider_high_periods"):
        agreement.load(RECORDS[0])
    path = tmp_path / "record.txt"
    path.write_text(RECORDS[0].read_text() + "divider_high_periods 2.02\n")
    assert agreement.load(path)["divider_high_periods"] == "2.02"
    with pytest.raises(agreement.AgreementError, match="already"):
        agreement.load(path, {"divider_high_periods": 15.14})


def test_parameters_check_their_own_set():
    parameter_set = bench_parameters()
    assert isinstance(parameter_set, params.Parameters)
    assert parameter_set.detector_offset_s == agreement.DETECTOR_OFFSET_S
    assert parameter_set.dco.fine_lag_s == agreement.FINE_LAG_S
    assert sorted(parameter_set.divider_delay_s) == [30, 31, 32]
    assert parameter_set.divider_high_periods == HIGH_PERIODS


# measurements on a transistor run's waveforms

def test_the_reference_rate_spans_whole_patterns_of_the_word():
    pattern = [1.49e-9, 1.41e-9, 1.33e-9, 1.25e-9]
    period = PERIOD + 0.06e-12
    edges = [index * period + pattern[index % 4] for index in range(11)]
    assert 1 / agreement.reference_rate(edges, 31.25) == pytest.approx(period, abs=1e-18)
    slower = [index * (PERIOD + 0.12e-12) + pattern[index % 4] for index in range(11)]
    assert agreement.reference_rate(slower, 31.25) < agreement.reference_rate(edges, 31.25)
    assert 1 / agreement.reference_rate(edges[:4], 31.5) == pytest.approx(period + 0.5 * (pattern[2] - pattern[0]),
                                                                               abs=1e-18)


@pytest.mark.parametrize("edges", [[1e-9, 11e-9, 21e-9, 31e-9], [0.0] * 9, ["x"] * 9, [1e-9] * 8 + [math.inf]])
def test_a_short_flat_or_garbled_ckdtc_list_fails(edges):
    with pytest.raises(agreement.AgreementError):
        agreement.reference_rate(edges, 31.25)


def test_fine_changes_merge_the_lines_of_one_bus_change():
    times = numpy.arange(0, 30e-9, 5e-12)
    codes = numpy.full(len(times), 463)
    codes[times >= 10e-9] = 471
    codes[times >= 10.02e-9] = 473
    codes[times >= 20e-9] = 453
    assert agreement.fine_changes(times, codes) == [(pytest.approx(10e-9), 463, 473), (pytest.approx(20e-9), 473, 453)]
    with pytest.raises(agreement.AgreementError):
        agreement.fine_changes(times[:-1], codes)


def dco_edges(step_s, before_hz=3.1250e9, after_hz=3.1258e9, settle_s=0.4e-9, end_s=12e-9):
    """Edges of a DCO whose frequency moves from before_hz to after_hz with a time constant, centred on step_s."""
    times = numpy.arange(0.0, end_s, 1e-13)
    start = step_s - settle_s
    share = numpy.where(times < start, 0.0, 1 - numpy.exp(-(times - start) / settle_s))
    phase = numpy.cumsum(before_hz + (after_hz - before_hz) * share) * 1e-13
    return numpy.interp(numpy.arange(1, int(phase[-1])), phase, times)


def test_the_step_time_is_where_the_phase_of_a_settling_step_meets_a_sudden_one():
    assert agreement.step_time(dco_edges(5e-9), 4.5e-9) == pytest.approx(5e-9, abs=20e-12)
    assert agreement.step_time(dco_edges(5.5e-9), 4.5e-9) == pytest.approx(5.5e-9, abs=20e-12)
    assert agreement.step_time(dco_edges(5e-9, 3.1258e9, 3.1250e9), 4.5e-9) == pytest.approx(5e-9, abs=20e-12)


def test_a_step_time_without_a_step_or_edges_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.step_time(dco_edges(5e-9, 3.125e9, 3.125e9), 4.5e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.step_time(dco_edges(5e-9, end_s=6e-9), 4.5e-9)


def test_fine_steps_keep_large_settled_changes_after_the_first_edge():
    edges = dco_edges(5e-9, end_s=30e-9)
    changes = [(0.4e-9, 0, 463), (4.5e-9, 463, 483), (15e-9, 483, 484), (27e-9, 484, 464)]
    steps = agreement.fine_steps(edges, changes, 2e-9, end_s=30e-9)
    assert steps == [pytest.approx(3e-9, abs=20e-12)]
    with pytest.raises(agreement.AgreementError):
        agreement.fine_steps(edges, changes[2:], 2e-9, end_s=30e-9)


def test_the_fine_lag_counts_from_the_reference_edge_that_issued_the_change():
    assert agreement.fine_lag([9980.7e-12], 1489.97e-12, PERIOD) == pytest.approx(1470.67e-12, abs=1e-15)
    assert agreement.fine_lag([9980.7e-12, 59984.1e-12], 1489.97e-12, PERIOD) == pytest.approx(1472.37e-12, abs=1e-15)
    assert agreement.fine_lag([-500e-12], 1489.97e-12, PERIOD) == pytest.approx(989.97e-12, abs=1e-15)
    with pytest.raises(agreement.AgreementError):
        agreement.fine_lag([], 1.49e-9, PERIOD)


def test_a_record_with_half_of_the_fitted_effects_gives_no_fitted_figure(tmp_path):
    lines = RECORDS[0].read_text().splitlines()
    for key in agreement.MEASURED_KEYS:
        path = tmp_path / f"{key}.txt"
        path.write_text("\n".join(line for line in lines if not line.startswith(key + " ")) + "\n")
        with pytest.raises(agreement.AgreementError):
            agreement.fitted_from_record(load(path, RECORDS[0]))
        assert agreement.from_record(load(path, RECORDS[0]))[0] == pytest.approx(agreement.from_record(
            load(RECORDS[0]))[0])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join("transistor_ckdtc_hz -1" if line.startswith("transistor_ckdtc_hz") else line
                                 for line in lines) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.fitted_from_record(load(garbled, RECORDS[0]))


@pytest.mark.parametrize("key", agreement.BLOCK_KEYS)
def test_a_record_without_a_block_figure_fails(tmp_path, key):
    lines = RECORDS[0].read_text().splitlines()
    path = tmp_path / "record.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith(key + " ")) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.from_record(load(path, RECORDS[0]))


@pytest.mark.parametrize("key, value", [("fine_bench_hz", "553:3.125e9 560"), ("fine_bench_hz", "553:fast 560:3.125e9"),
                                        ("fine_bench_lag_ps", "late"), ("reference_drift_ps", "0 0.05"),
                                        ("dco_drift_hz", "0 nan 0 0 0 0 0 0 0 0 0 0 0 0")])
def test_a_record_with_a_garbled_block_figure_fails(tmp_path, key, value):
    lines = RECORDS[0].read_text().splitlines()
    path = tmp_path / "record.txt"
    path.write_text("\n".join(f"{key} {value}" if line.startswith(key + " ") else line for line in lines) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.from_record(load(path, RECORDS[0]))


# block inputs

def test_the_fine_table_is_the_line_through_the_bench_codes():
    measured = {513: 3.125e9 - 40 * 31e3 + 2e3, 533: 3.125e9 - 20 * 31e3, 573: 3.125e9 + 20 * 31e3,
                553: 3.125e9 - 2e3, 593: 3.125e9 + 40 * 31e3}
    table = agreement.fine_table(measured, 555)
    assert sorted(table) == list(range(515, 596))
    assert table[555] - table[554] == pytest.approx(31e3, rel=0.01)
    assert table[553] == pytest.approx(3.125e9, abs=2e3)
    reversed_order = agreement.fine_table(dict(reversed(list(measured.items()))), 555)
    assert reversed_order == pytest.approx(table)
    # a preset outside the codes read, as after the fine correction, takes the same line
    beyond = agreement.fine_table(measured, 620)
    assert beyond[620] == pytest.approx(table[555] + 65 * (table[556] - table[555]), rel=1e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.fine_table(measured, 674)


@pytest.mark.parametrize("measured", [{553: 3.125e9, 573: 3.126e9}, {513: 3.1e9, 533: math.nan, 553: 3.2e9},
                                      {513: 3.1e9, 533: -3.1e9, 553: 3.2e9}, {640: 3.1e9, 660: 3.2e9, 680: 3.3e9},
                                      {453: 3.1e9, 473: 3.2e9, 493: 3.3e9, 1024: 3.4e9},
                                      {"x": 3.1e9, 533: 3.1e9, 553: 3.2e9}])
def test_a_fine_table_from_too_few_garbled_or_distant_codes_fails(measured):
    with pytest.raises(agreement.AgreementError):
        agreement.fine_table(measured, 553)


def block_model(reference_s=None, dco_hz=None, lag=500e-12):
    codes, delays = linear_dtc()
    table = [round(index / 16 * 320e-12 / 0.384e-12) for index in range(17)]
    fine_hz = {553 + offset: 3.125e9 + 31e3 * offset for offset in (-40, -20, 0, 20, 40)}
    transistor = numpy.linspace(8e-12, -1e-12, 12)
    return agreement.compare_blocks("tt", 27.0, (8, 22, 553), fine_hz, 31e3, 2.5e6, codes, delays, 170e-12,
                                    HIGH_PERIODS, 31.25,
                                    transistor, table, lag, reference_s, dco_hz)[1]


def test_start_up_drifts_move_the_model_as_they_should():
    plain = block_model()
    assert plain[0] == pytest.approx(8e-12, abs=1e-15)
    # a reference path 0.1 ps longer each cycle brings every divider edge 0.1 ps a cycle earlier against ckdtc
    slower = block_model(reference_s=0.1e-12 * numpy.arange(14) + 5e-12)
    assert slower[0] == pytest.approx(8e-12, abs=1e-15)
    assert slower[3] - plain[3] == pytest.approx(-0.3e-12, abs=0.05e-12)
    # a DCO that speeds up by 10 kHz a cycle brings the divider edge of cycle 3 earlier by 10 and 20 kHz / f of
    # a cycle, from cycles 1 and 2
    ramp = 10e3 * numpy.arange(14)
    faster = block_model(dco_hz=3.125e9 + ramp)
    share = 10e3 / 3.125e9 * PERIOD
    assert (faster[3] - plain[3]) / share == pytest.approx(-3.0, abs=0.3)
    # the probes' scatter from cycle to cycle is smoothed away, and a drift that bends is kept
    scattered = agreement.drift(3.125e9 + ramp + 5e3 * (-1.0) ** numpy.arange(14), 12, "DCO drifts")
    assert numpy.max(numpy.abs(scattered - ramp[:12])) < 2e3
    bending = block_model(reference_s=0.01e-12 * numpy.arange(14) ** 2 + 5e-12)
    assert bending[3] - plain[3] == pytest.approx(-0.09e-12, abs=0.02e-12)
    with pytest.raises(agreement.AgreementError):
        block_model(reference_s=numpy.zeros(5))
    with pytest.raises(agreement.AgreementError):
        block_model(dco_hz=[math.inf] * 14)


def test_a_later_fine_step_and_a_slower_reference_move_the_model_as_they_should():
    table = [round(index / 16 * 320e-12 / 0.384e-12) for index in range(17)]
    codes, delays = linear_dtc()

    def model(lag, reference):
        parameter_set = agreement.parameters("tt", 27.0, (8, 22, 553), 3.125e9, 31e3, 2.5e6, codes, delays, 170e-12,
                                             HIGH_PERIODS, fine_lag_s=lag, reference_hz=reference)
        return agreement.response(parameter_set, 31.25, 8e-12, 12, (8, 22, 553), table, 31e3)

    plain = model(500e-12, 100e6)
    # the first decision speeds the DCO up by beta_fast codes, so a step 1 ns later leaves the divider edges after
    # it later by 1 ns times the step's share of the frequency
    later = model(1500e-12, 100e6)
    share = loop.gears(31e3, 3.125e9, 100e6).beta_fast * 31e3 / 3.125e9
    assert (later[2] - plain[2]) / (1e-9 * share) == pytest.approx(1.0, abs=0.15)
    # a reference 0.1 ps a cycle slow brings every divider edge 0.1 ps a cycle earlier against its own ckdtc edge
    slower = model(500e-12, 1 / (PERIOD + 0.1e-12))
    assert slower[3] - plain[3] == pytest.approx(-0.3e-12, abs=0.05e-12)


def test_code_frequencies_are_read_after_the_tank_settles():
    edges = dco_edges(5e-9, end_s=12e-9)
    changes = [(0.4e-9, 0, 463), (4.5e-9, 463, 483)]
    found = agreement.code_frequencies(edges, changes, 2e-9, 12e-9)
    assert list(found) == [483]
    assert found[483] == pytest.approx(3.1258e9, abs=2e3)
    with pytest.raises(agreement.AgreementError):
        agreement.code_frequencies(edges, changes[:1], 2e-9, 12e-9)


def test_measured_fine_codes_replace_the_model_s_own_and_are_interpolated_between():
    from velspur.loop import Analog
    parameter_set = bench_parameters()
    plain = Analog(parameter_set, 31.25).fine_table(8, 22)
    base = plain[550]
    measured = Analog(parameter_set, 31.25, measured_fine=(8, 22, {550: base + 10e3, 560: plain[560] + 30e3}))
    table = measured.fine_table(8, 22)
    assert table[550] == pytest.approx(base + 10e3)
    assert table[555] == pytest.approx(plain[555] + 20e3)
    assert table[600] == pytest.approx(plain[600] + 30e3)
    assert table[100] == pytest.approx(plain[100] + 10e3)
    assert numpy.array_equal(measured.fine_table(8, 23), Analog(parameter_set, 31.25).fine_table(8, 23))


@pytest.mark.parametrize("fine_hz", [{}, {"463": 3.125e9}, {463: math.nan}, {463: -3.125e9}, {1024: 3.125e9}])
def test_garbled_fine_code_frequencies_fail(fine_hz):
    fields = load(next(path for path in RECORDS if "transistor_fine_hz" in path.read_text()))
    with pytest.raises(agreement.AgreementError):
        agreement.compare_run(
            fields["corner"], 125.0, (11, 25, 463), 3.125e9, 40e3, 2.9e6, fields["dtc_codes"].split(),
            [float(delay) * 1e-12 for delay in fields["dtc_delays_ps"].split()], 28e-12, 3.08, 31.25,
            [float(error) * 1e-12 for error in fields["transistor_errors_ps"].split()],
            [int(entry) for entry in fields["table"].split()], [10e-9], 100e6, fine_hz)


def test_the_decision_margin_is_the_smallest_error_that_takes_a_decision():
    assert agreement.decision_margin([5e-12, -0.3e-12, 0.2e-12, 0.0]) == pytest.approx(0.2e-12)
    assert agreement.decision_margin([0.2e-12, -0.3e-12, 5e-12, 9e-12]) == pytest.approx(0.2e-12)
    assert agreement.decision_margin([-4e-12, 1e-12, 0.01e-12]) == pytest.approx(1e-12)
    for garbled in ([1e-12], [1e-12, math.nan, 2e-12], "late"):
        with pytest.raises(agreement.AgreementError):
            agreement.decision_margin(garbled)
