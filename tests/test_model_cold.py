import copy
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import coldstart, figures, logic, loop, noise, params, spur  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model" / "tt.json"
SLOW = ROOT / "tests" / "cases" / "model" / "ss.json"
LIMIT_S = 10e-6
TYPICAL_GAIN = 833

# a DTC too short for one period times out once, and the retry's acquisition takes the kept gain to its guard
SHORT_LIMIT_CYCLES = 4000


@pytest.fixture(scope="module")
def typical():
    return params.Parameters.load(EXAMPLE)


@pytest.fixture(scope="module")
def slow():
    return params.Parameters.load(SLOW)


def with_gain(parameters, gain):
    """The typical DTC with its delay above code 0 scaled to gain codes a DCO period."""
    scaled = copy.deepcopy(parameters)
    delays = numpy.array(scaled.dtc.delays_s)
    scaled.dtc.delays_s = list(delays[0] + (delays - delays[0]) * TYPICAL_GAIN / gain)
    return scaled


def test_cold_start_runs_band_search_and_acquisition(typical):
    lock_s, model = loop.lock_time(typical)
    assert lock_s is not None and lock_s <= LIMIT_S

    # band search ends at the highest medium band still slow at the trials' fine code, or one below it where
    # that band lies within a DCO period over the trial of the target
    coarse, medium = model.lock_bands
    rule = loop.rule_medium(model, coarse)
    error = model.oscillator.frequency(coarse, rule, logic.Logic.FINE_START) / model.target_hz - 1
    assert medium == rule or (medium == rule - 1 and abs(error) <= 1 / (logic.BandSearch.MEDIUM_CYCLES * 31.25))
    assert model.lock_gain == pytest.approx(TYPICAL_GAIN, rel=0.03)


def test_band_search_at_the_slow_corner_ends_at_its_rule_band(slow):
    # at 31.25 medium 22 lies 749 ppm slow at the trials' code, beyond a DCO period over the trial, and must
    # read slow
    model = loop.first_search(slow, 31.25, seed=1)
    _, coarse, medium = model.searches[0]
    assert (coarse, medium) == (11, 22)
    assert loop.rule_medium(model, coarse) == 22


@pytest.mark.parametrize("gain", [372, 1635])
def test_cold_start_at_the_corner_gains(typical, gain):
    lock_s, model = loop.lock_time(with_gain(typical, gain))
    assert lock_s is not None and lock_s <= LIMIT_S
    assert model.lock_gain == pytest.approx(gain, rel=0.03)


def test_lock_holds_after_it_is_declared(typical):
    lock_s, model = loop.lock_time(typical)
    record = model.step(2000)
    assert record.lock.all()


def ramp(model, start_c, swing_c, cycles):
    return model.step(cycles, start_c + swing_c * numpy.linspace(0, 1, cycles))


@pytest.mark.xfail(strict=True, reason="lock is lost 18366 cycles into the first ramp and held for 95.2% of "
                   "each of the first two ramps")
def test_temperature_ramp_of_25_c_keeps_lock(typical):
    lock_s, model = loop.lock_time(typical)
    base = typical.temperature_c
    records = [ramp(model, base, 25.0, 20000), ramp(model, base + 25.0, -50.0, 40000), ramp(model, base - 25.0, 25.0, 20000)]
    assert all(record.lock.all() for record in records)


def test_temperature_ramp_of_40_c_relocks(typical):
    lock_s, model = loop.lock_time(typical)
    hot = ramp(model, typical.temperature_c, 40.0, 32000)
    held = model.step(3000, numpy.full(3000, typical.temperature_c + 40.0))
    assert not hot.lock.all()
    assert held.lock[-1] and not model.logic.halt


def test_short_dtc_halts_without_restart(typical):
    model = loop.Loop(with_gain(typical, 3000), 31.25, cold=True, sources=noise.SOURCES)
    assert model.run_to_lock(SHORT_LIMIT_CYCLES) is None
    assert model.logic.halt
    status = model.logic.status
    assert status >> logic.STATUS_CALIBRATION_FAILED & 1 and status >> logic.STATUS_GAIN_LIMIT & 1
    record = model.step(2000)
    assert not record.lock.any()
    assert not model.logic.restart and model.logic.halt


def test_cold_start_refuses_a_word_outside_the_range(typical):
    with pytest.raises(loop.LoopError):
        loop.Loop(typical, 30.25, cold=True)


def test_figures_print_a_start_without_lock_as_the_run(typical, monkeypatch, capsys):
    values = {"rj_ps": 1.0, "lock_time_us": loop.LOCK_LIMIT_CYCLES / typical.reference_hz * 1e6}
    monkeypatch.setattr(figures, "figures", lambda parameters: (values, {}, {}))
    assert figures.main([str(EXAMPLE)]) == 0
    assert "lock_time_us = 15" in capsys.readouterr().out


def test_figures_fail_on_a_figure_that_is_not_finite(monkeypatch, capsys):
    monkeypatch.setattr(figures, "figures", lambda parameters: ({"spur_dpd_dbc": -numpy.inf}, {}, {}))
    assert figures.main([str(EXAMPLE)]) == 1
    captured = capsys.readouterr()
    assert "not finite" in captured.err
    assert "=" not in captured.out


def test_coldstart_prints_the_lane_starts_and_fails_without_them(monkeypatch, capsys):
    def fake(parameters, word, fallback=False, seed=1, **options):
        cycle = 1200 if word == 31.25 and seed == 2 else 900
        model = SimpleNamespace(word=figures.quantized(word), lock_cycle=cycle, lock_gain=833.0,
                                logic=SimpleNamespace(status=0, coarse=8, medium=15))
        return cycle / parameters.reference_hz, model

    monkeypatch.setattr(loop, "lock_time", fake)
    monkeypatch.setattr(spur, "gain_error", lambda model: 0.0)
    assert coldstart.main([str(EXAMPLE)]) == 0
    out = capsys.readouterr().out
    assert f"{EXAMPLE} lane_slow_starts = 2" in out and f"{EXAMPLE} lock_slow_starts = 2" in out
    assert coldstart.main([str(EXAMPLE), "--words", "30.99"]) == 1
    captured = capsys.readouterr()
    assert "lock_time_us = 9" in captured.out and "lane_slow_starts" not in captured.out
    assert "lane starts are missing" in captured.err

