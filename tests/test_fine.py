import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fine  # noqa: E402

STEP = 5e-12
VDD = 1.8


def tank(frequencies, changes, stop, step=STEP):
    """Samples of a tank whose frequency takes each value of frequencies from each time of changes on."""
    times = numpy.arange(0.0, stop, step)
    hz = numpy.full(len(times), frequencies[0])
    for when, value in zip(changes, frequencies[1:]):
        hz[times >= when] = value
    phase = numpy.cumsum(hz) * step
    return times, numpy.sin(2 * math.pi * phase)


def edges_of(frequencies, changes, stop, step=1e-13):
    """Rising zero crossings of a tank whose frequency takes each value of frequencies from each of changes on."""
    times = numpy.arange(0.0, stop, step)
    hz = numpy.full(len(times), frequencies[0])
    for when, value in zip(changes, frequencies[1:]):
        hz[times >= when] = value
    phase = numpy.cumsum(hz) * step
    return numpy.interp(numpy.arange(1, int(phase[-1])), phase, times)


# schedule and sequencer

def test_the_schedule_holds_the_preset_then_steps_both_ways():
    steps = fine.schedule(500)
    assert steps[0] == (0, 500)
    codes = [code for _, code in steps[1:]]
    assert codes == [460, 480, 520, 500, 540]
    assert [edge for edge, _ in steps[1:]] == list(range(1, 6))
    moves = numpy.diff([500] + codes)
    assert (moves > 0).any() and (moves < 0).any()


@pytest.mark.parametrize("preset", [20, 1000, -1])
def test_a_schedule_that_leaves_the_bank_fails(preset):
    with pytest.raises(fine.FineError):
        fine.schedule(preset)


def test_the_sequencer_counts_its_first_edge_as_edge_0():
    text = fine.sequencer([(0, 500), (1, 460), (3, 520)])
    assert "integer count = -1;" in text
    assert "initial out0 = 10'd500;" in text
    assert "1: out0 <= 10'd460;" in text and "3: out0 <= 10'd520;" in text


# frequency and step time

def test_a_window_gives_the_tank_s_frequency():
    edges = numpy.arange(200) / 3.125e9
    assert fine.window_frequency(edges, 1e-9, 40e-9) == pytest.approx(3.125e9, rel=1e-9)
    with pytest.raises(fine.FineError):
        fine.window_frequency(edges, 1e-9, 3e-9)
    with pytest.raises(fine.FineError):
        fine.window_frequency(list(edges[:-1]) + ["x"], 1e-9, 40e-9)


def test_the_step_time_is_where_a_sudden_step_would_reach_the_same_phase():
    edges = edges_of([3.125e9, 3.1262e9], [5e-9], 14e-9)
    assert fine.step_time(edges, 4.6e-9) == pytest.approx(5e-9, abs=5e-12)
    assert fine.step_time(edges, 4.0e-9) == pytest.approx(5e-9, abs=5e-12)
    down = edges_of([3.1262e9, 3.125e9], [5e-9], 14e-9)
    assert fine.step_time(down, 4.6e-9) == pytest.approx(5e-9, abs=5e-12)


def test_a_step_time_without_a_step_fails():
    edges = numpy.arange(100) / 3.125e9
    with pytest.raises(fine.FineError):
        fine.step_time(edges, 15e-9)
    with pytest.raises(fine.FineError):
        fine.step_time(edges[:10], 2e-9)


def run_with(lag, gain=31e3, preset_hz=3.125e9):
    steps = fine.schedule(500)
    clocks = [fine.CLOCK_START + edge * fine.CLOCK_PERIOD for edge, _ in steps]
    frequencies = [preset_hz + gain * (code - 500) for _, code in steps]
    stop = clocks[-1] + fine.CLOCK_PERIOD
    times, values = tank(frequencies, [when + lag for when in clocks[1:]], stop)
    clock_line = numpy.where(numpy.mod(times - fine.CLOCK_START + STEP / 2, fine.CLOCK_PERIOD)
                             < fine.CLOCK_PERIOD / 2, VDD, 0.0)
    return fine.measure_run(times, values, clock_line, VDD / 2, steps), clocks


def test_a_run_gives_each_code_s_frequency_and_the_lag_from_its_clock_edge():
    (frequencies, middles, lags), clocks = run_with(0.9e-9)
    assert sorted(frequencies) == [460, 480, 500, 520, 540]
    for code, hz in frequencies.items():
        assert hz == pytest.approx(3.125e9 + 31e3 * (code - 500), abs=2e3)
    assert middles[460] == pytest.approx(clocks[1] + (fine.SETTLE + fine.CLOCK_PERIOD) / 2, abs=0.1e-9)
    assert numpy.mean(lags) == pytest.approx(0.9e-9, abs=40e-12)
    (_, _, later), _ = run_with(1.8e-9)
    assert numpy.mean(later) - numpy.mean(lags) == pytest.approx(0.9e-9, abs=60e-12)


def test_a_run_whose_clock_stops_early_fails():
    steps = fine.schedule(500)
    times, values = tank([3.125e9], [], 20e-9)
    with pytest.raises(fine.FineError):
        fine.measure_run(times, values, numpy.zeros(len(times)), VDD / 2, steps)


# start-up drift

def test_the_drift_curve_follows_a_settling_frequency():
    step = 1e-13
    times = numpy.arange(0.0, 60e-9, step)
    hz = 3.125e9 - 50e3 * numpy.exp(-times / 20e-9)
    phase = numpy.cumsum(hz) * step
    edges = numpy.interp(numpy.arange(1, int(phase[-1])), phase, times)
    curve = fine.drift_curve(edges, 5e-9, 60e-9, 5e-9)
    middles = numpy.array([middle for middle, _ in curve])
    expected = 3.125e9 - 50e3 * numpy.exp(-middles / 20e-9)
    assert numpy.array([value for _, value in curve]) == pytest.approx(expected, abs=3e3)
    assert curve[-1][1] - curve[0][1] > 30e3


def test_curve_values_interpolate_and_refuse_times_outside():
    curve = [(10e-9, 1.0), (20e-9, 3.0), (30e-9, 2.0)]
    assert list(fine.at(curve, [15e-9, 25e-9])) == pytest.approx([2.0, 2.5])
    with pytest.raises(fine.FineError):
        fine.at(curve, [35e-9])
    with pytest.raises(fine.FineError):
        fine.at([(20e-9, 1.0), (10e-9, 2.0)], [15e-9])
    with pytest.raises(fine.FineError):
        fine.at([(10e-9, 1.0), (20e-9, math.nan)], [15e-9])


def test_anchoring_moves_each_code_by_the_drift_since_its_window():
    curve = [(0.0, 0.0), (100e-9, 10e3)]
    moved = fine.anchored({460: 3.0e9, 540: 3.1e9}, {460: 10e-9, 540: 50e-9}, curve, 80e-9)
    assert moved[460] == pytest.approx(3.0e9 + 7e3)
    assert moved[540] == pytest.approx(3.1e9 + 3e3)
    with pytest.raises(fine.FineError):
        fine.anchored({460: 3.0e9}, {540: 10e-9}, curve, 80e-9)


# divider input level

def test_the_preset_level_is_read_before_the_divider_s_release():
    times = numpy.arange(0.0, 20e-9, STEP)
    swing = numpy.where(times < fine.DIVIDER_RELEASE + 0.2e-9, 0.5, 0.3)
    outp = 0.65 + swing * numpy.sin(2 * math.pi * 3.1e9 * times)
    clock = numpy.where(numpy.mod(times - fine.CLOCK_START + STEP / 2, fine.CLOCK_PERIOD) < fine.CLOCK_PERIOD / 2,
                        VDD, 0.0)
    level = fine.preset_level(times, outp, clock, VDD / 2)
    assert level.common == pytest.approx(0.65, abs=3e-3)
    assert level.amplitude == pytest.approx(0.5, abs=3e-3)
    assert level.frequency == pytest.approx(3.1e9, rel=1e-3)
    held = 0.65 + numpy.where(times < 12.3e-9, 0.5, 0.3) * numpy.sin(2 * math.pi * 3.1e9 * times)
    assert fine.preset_level(times, held, clock, VDD / 2, stop=20e-9).amplitude == pytest.approx(0.5, abs=3e-3)


def test_a_preset_level_without_a_change_or_a_swing_fails():
    times = numpy.arange(0.0, 20e-9, STEP)
    outp = 0.65 + 0.5 * numpy.sin(2 * math.pi * 3.1e9 * times)
    with pytest.raises(fine.FineError):
        fine.preset_level(times, outp, numpy.where(times > 5e-9, VDD, 0.0), VDD / 2)
    clock = numpy.where(numpy.mod(times - fine.CLOCK_START, fine.CLOCK_PERIOD) < fine.CLOCK_PERIOD / 2, VDD, 0.0)
    with pytest.raises(fine.FineError):
        fine.preset_level(times, numpy.full(len(times), 0.65), clock, VDD / 2)
    with pytest.raises(fine.FineError):
        fine.preset_level(times, outp, clock, VDD / 2, start=13e-9)
