import copy
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import loop, noise, params, steady  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model" / "tt.json"


@pytest.fixture(scope="module")
def typical():
    return params.Parameters.load(EXAMPLE)


def linear_dtc(parameters, lsb=0.384e-12):
    ideal = copy.deepcopy(parameters)
    ideal.dtc = params.Dtc([0, 2047], [0.5e-9, 0.5e-9 + 2047 * lsb])
    return ideal


def shape_error(table, ideal, entries):
    difference = numpy.asarray(table)[entries] - numpy.asarray(ideal)[entries]
    return difference - difference.mean()


# at 31.01 the end entries share their segment's weight with nothing, so they train slowest
LEAD_MISS = pytest.mark.xfail(strict=True, reason="the lead rule does not pull in a gain 10% low at 31.01 in the "
                              "tracking gear, where the detector is saturated by the 10 ps sawtooth")


@pytest.mark.parametrize("word, entries, cycles", [
    (31.25, [4, 8, 12, 16], 8192),
    pytest.param(31.01, list(range(17)), 32768, marks=LEAD_MISS)])
def test_lms_trains_towards_an_ideal_dtc(typical, word, entries, cycles):
    model = loop.Loop(linear_dtc(typical), word, start_error_s=0.0, sources=noise.SOURCES, seed=11)
    ideal = model.ideal_table()

    # start with the gain 10% low, so that every entry past the first sits below the line
    base = model.preset_table[0]
    model.logic.dpd.load([round(base + 0.9 * (entry - base)) for entry in model.preset_table])
    before = shape_error(model.table(), ideal, entries)
    gain_before = model.table()[entries[-1]] - model.table()[entries[0]]

    model.step(cycles)
    after = shape_error(model.table(), ideal, entries)
    gain_after = model.table()[entries[-1]] - model.table()[entries[0]]
    gain_ideal = ideal[entries[-1]] - ideal[entries[0]]
    assert numpy.max(numpy.abs(after)) < numpy.max(numpy.abs(before)) / 4
    assert gain_after > gain_before
    assert abs(gain_after - gain_ideal) < 0.25 * abs(gain_before - gain_ideal)


def test_noiseless_start_settles(typical):
    error = loop.trajectory(typical, 31.25, 30e-12, 100)
    assert error[0] == pytest.approx(30e-12, abs=1e-15)

    # the fast gear closes 1.2 ps a cycle or more, so 30 ps takes 15 to 30 cycles
    crossing = int(numpy.argmax(error < typical.detector_offset_s))
    assert 12 <= crossing <= 30
    assert numpy.max(numpy.abs(error[-20:])) < 6e-12


def test_trajectory_sign_follows_the_start(typical):
    early = loop.trajectory(typical, 31.25, -30e-12, 40)
    assert early[0] == pytest.approx(-30e-12, abs=1e-15)
    assert early[20] > early[0] + 15e-12


def test_temperature_ramp_holds_lock(typical):
    model = loop.Loop(typical, 31.25, start_error_s=0.0, sources=noise.SOURCES, seed=12)
    model.step(2000)
    start_fine = model.logic.fine
    ramp = 25.0 * numpy.linspace(0, 1, 20000)
    hot = model.step(ramp.size, typical.temperature_c + ramp)
    hot_fine = model.logic.fine
    cold = model.step(2 * ramp.size, typical.temperature_c + 25.0 - 2 * 25.0 * numpy.linspace(0, 1, 2 * ramp.size))
    cold_fine = model.logic.fine
    back = model.step(ramp.size, typical.temperature_c - 25.0 + ramp)

    fine = numpy.concatenate([hot.fine, cold.fine, back.fine])
    error = numpy.concatenate([hot.error_s, cold.error_s, back.error_s])
    assert 0 < fine.min() and fine.max() < 1023
    assert numpy.max(numpy.abs(error - typical.detector_offset_s)) < 15e-12

    # a hotter DCO runs slower, so the fine code climbs by the drift over the fine gain
    expected = 25.0 * -typical.dco.slope_hz_per_c / model.fine_gain_hz
    assert hot_fine - start_fine == pytest.approx(expected, rel=0.15)
    assert cold_fine - start_fine == pytest.approx(-expected, rel=0.15)


def records_equal(first, second):
    return all(numpy.array_equal(getattr(first, name), getattr(second, name), equal_nan=True)
               for name in loop.Record.__dataclass_fields__)


def test_step_reads_the_bank_and_dtc_as_the_analog_methods_do(typical):
    # a temperature given at every cycle takes the analog methods, a fixed one the step's own reading of the tables
    fixed = loop.Loop(typical, 30.72, sources=noise.SOURCES, seed=3, cold=True)
    given = loop.Loop(typical, 30.72, sources=noise.SOURCES, seed=3, cold=True)
    for cycles in (700, 1300):
        assert records_equal(fixed.step(cycles), given.step(cycles, numpy.full(cycles, typical.temperature_c)))
    assert fixed.lock_cycle == given.lock_cycle is not None


def test_output_jitter_and_a_silent_source_leave_the_loop_as_quiet(typical):
    silent = copy.deepcopy(typical)
    silent.noise.divider = params.Source()
    analog = loop.Analog(silent, 31.25, noise.SOURCES, 1)
    assert analog.draws_nothing("output") and analog.draws_nothing("divider")
    assert not analog.draws_nothing("dtc") and not analog.draws_nothing("dco")

    quiet = loop.Loop(silent, 31.25, start_error_s=0.0).step(600)
    for source in ("output", "divider"):
        alone = loop.Loop(silent, 31.25, start_error_s=0.0, sources=(source,)).step(600)
        assert numpy.array_equal(alone.edges_s, quiet.edges_s) and numpy.array_equal(alone.error_s, quiet.error_s)
    louder = loop.Loop(silent, 31.25, start_error_s=0.0, sources=("dtc",)).step(600)
    assert not numpy.array_equal(louder.edges_s, quiet.edges_s)


# the detector's window

def test_decide_reads_an_edge_early_only_while_ckdiv_is_high(typical):
    analog = loop.Analog(typical, 31.25)
    frequency, edge = 3.125e9, 4e-9
    analog.last_ckdiv.append(edge)
    high = typical.divider_high_periods / frequency
    assert not analog.decide(edge, frequency)
    assert not analog.decide(edge + 0.999 * high, frequency)
    assert analog.decide(edge + 1.001 * high, frequency)
    assert analog.decide(edge - 1e-12, frequency)
    # half a cycle of 31 lies beyond the window, so an edge that far back reads late
    assert analog.decide(edge + 0.5 * 31 / frequency, frequency)
    assert typical.divider_high_periods < 0.5 * 31


def test_advance_gives_each_edge_with_the_high_time(typical):
    analog = loop.Analog(typical, 31.25)
    analog.place(1e-9, 3.1e9, 31)
    edges = analog.advance(30e-9, 31)
    assert len(edges) == 3
    assert all(high == typical.divider_high_periods / 3.1e9 for _, high in edges)


def test_step_decides_as_analog_decide(typical, monkeypatch):
    # a short high time, as the divider gives it before its pulse is stretched, turns many decisions of band
    # search and acquisition late
    short = copy.deepcopy(typical)
    short.divider_high_periods = 2.2
    model = loop.Loop(short, 31.25, sources=noise.SOURCES, seed=3, cold=True)
    analog = model.analog
    monkeypatch.setattr(steady, "ready", lambda model: False)
    plain = analog.advance
    calls, decided = {}, {}

    def advance(limit, ratio, divider_noise=0.0):
        cycle = model.cycle
        calls[cycle] = calls.get(cycle, 0) + 1
        frequency = None
        if calls[cycle] == 2 and analog.dco is not None:
            pending = analog.dco.pending
            if pending and pending[-1][0] == cycle * model.period + short.dco.fine_lag_s:
                frequency = pending[-1][1]
        edges = plain(limit, ratio, divider_noise)
        if frequency is not None:
            decided[cycle] = analog.decide(limit, frequency)
        return edges

    monkeypatch.setattr(analog, "advance", advance)
    first = model.cycle
    record = model.step(1500)
    cycles = sorted(decided)
    assert len(cycles) > 1000
    assert [bool(record.late[cycle - first]) for cycle in cycles] == [decided[cycle] for cycle in cycles]

    # the run holds samples beyond the short window that half a cycle would have read early
    beyond = [cycle for cycle in cycles if decided[cycle] and math.isfinite(record.error_s[cycle - first])
              and -0.5 * 31 / 3.125e9 < record.error_s[cycle - first] < -2.2 / 3.125e9 - 20e-12]
    assert beyond

