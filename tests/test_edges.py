import pytest

import edges
import ngspice

VDD = 1.8


def square(period, high, cycles, points=200, rise=None):
    """Trapezoid clock with a high time of exactly high (measured at mid-supply)."""
    rise = period / 50 if rise is None else rise
    times, values = [], []
    for cycle in range(cycles):
        start = cycle * period
        times += [start, start + rise, start + high, start + high + rise]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def test_duty_of_a_known_clock():
    times, values = square(1e-9, 0.3e-9, 10)
    assert edges.duty(times, values, VDD / 2, 0) == pytest.approx(30.0, abs=1e-6)


def test_duty_of_the_inverted_clock():
    times, values = square(1e-9, 0.3e-9, 10)
    inverted = [VDD - value for value in values]
    assert edges.duty(times, inverted, VDD / 2, 0) == pytest.approx(70.0, abs=1e-6)


def test_duty_ignores_edges_before_the_start():
    times, values = square(1e-9, 0.3e-9, 10)
    early = [(time, value) for time, value in zip(times, values) if time < 4e-9]
    late_times, late_values = square(1e-9, 0.6e-9, 6)
    times = [time for time, _ in early] + [4e-9 + time for time in late_times]
    values = [value for _, value in early] + late_values
    assert edges.duty(times, values, VDD / 2, 3.99e-9) == pytest.approx(60.0, abs=1e-6)


def test_duty_needs_edges():
    times, values = square(1e-9, 0.3e-9, 2)
    with pytest.raises(ngspice.BenchError):
        edges.duty(times, values, VDD / 2, 0)
    with pytest.raises(ngspice.BenchError):
        edges.duty([0, 1e-9, 2e-9], [0.5, 0.5, 0.5], VDD / 2, 0)


def test_duty_refuses_a_glitch():
    times, values = square(1e-9, 0.5e-9, 6)
    times += [6e-9, 6.1e-9, 6.2e-9, 6.3e-9, 6.4e-9, 6.5e-9, 6.6e-9, 7e-9, 7.1e-9]
    values += [0, VDD, 0, VDD, VDD, VDD, 0, 0, VDD]
    with pytest.raises(ngspice.BenchError):
        edges.duty(times, values, VDD / 2, 5e-9)


def test_rise_time_of_a_ramp():
    times = [0, 1e-9, 1.1e-9, 2e-9]
    values = [0, 0, VDD, VDD]
    assert edges.rise_time(times, values, 0.2 * VDD, 0.8 * VDD, 0) == pytest.approx(60e-12)
    slower = [0, 1e-9, 1.2e-9, 2e-9]
    assert edges.rise_time(slower, values, 0.2 * VDD, 0.8 * VDD, 0) == pytest.approx(120e-12)


def test_rise_time_needs_a_rising_edge():
    with pytest.raises(ngspice.BenchError):
        edges.rise_time([0, 1e-9, 1.1e-9], [VDD, VDD, 0], 0.2 * VDD, 0.8 * VDD, 0)


def decisions(flip, delays):
    return [(delay, delay > flip, 0.5e-9) for delay in delays]


def test_threshold_brackets_the_flip():
    results = decisions(3.2, [0, 1, 2, 3, 4, 5, 6])
    assert edges.threshold(results, "test") == (3, 4)
    assert edges.threshold(list(reversed(results)), "test") == (3, 4)


def test_threshold_of_a_negative_offset():
    assert edges.threshold(decisions(-7.5, [-10, -8, -6, -4]), "test") == (-8, -6)


def test_threshold_widens_over_a_small_interleave():
    results = [(0.0, False, 0), (0.1, True, 0), (0.2, False, 0), (0.3, True, 0)]
    assert edges.threshold(results, "test") == pytest.approx((0.1, 0.2))


def test_threshold_refuses_reversed_decisions():
    results = [(delay, delay < 0, 0) for delay in (-10, -5, 0, 5, 10)]
    with pytest.raises(ngspice.BenchError):
        edges.threshold(results, "test")


def test_threshold_needs_both_decisions():
    with pytest.raises(ngspice.BenchError):
        edges.threshold(decisions(100, [0, 1, 2]), "test")
    with pytest.raises(ngspice.BenchError):
        edges.threshold(decisions(-100, [0, 1, 2]), "test")


def test_settle_time_of_a_rising_and_a_falling_output():
    times = [0, 1e-9, 1.4e-9, 1.5e-9, 3e-9]
    rising = [0, 0, 0.5 * VDD, VDD, VDD]
    assert edges.settle_time(times, rising, 1e-9, 3e-9, True, VDD) == pytest.approx(0.4e-9)
    falling = [VDD - value for value in rising]
    assert edges.settle_time(times, falling, 1e-9, 3e-9, False, VDD) == pytest.approx(0.4e-9)


def test_pulses_place_each_edge():
    text = edges.pulses([1e-9, 3e-9], 0.5e-9, VDD, rise=10e-12)
    numbers = [float(word) for word in text.split()]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert pairs[1] == (pytest.approx(1e-9), 0.0)
    assert pairs[2] == (pytest.approx(1.01e-9), VDD)
    assert pairs[5] == (pytest.approx(3e-9), 0.0)
    inverted = edges.pulses([1e-9], 0.5e-9, VDD, invert=True)
    assert inverted.split()[1] == f"{VDD:g}"


def test_sample_beyond_the_run_fails():
    with pytest.raises(ngspice.BenchError):
        edges.sample_at([0, 1e-9], [0, 1], 2e-9)
