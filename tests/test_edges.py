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


def flips(flip, delays, ratio=None):
    if ratio is None:
        return [(delay, delay > flip) for delay in delays]
    return [(ratio, delay, delay > flip) for delay in delays]


def test_threshold_brackets_the_flip():
    results = flips(3.2, [0, 1, 2, 3, 4, 5, 6])
    assert edges.threshold(results, "test") == (3, 4)
    assert edges.threshold(list(reversed(results)), "test") == (3, 4)


def test_threshold_of_a_negative_offset():
    assert edges.threshold(flips(-7.5, [-10, -8, -6, -4]), "test") == (-8, -6)


def test_threshold_leaves_an_unseen_side_open():
    assert edges.threshold(flips(100, [0, 1, 2]), "test") == (2, None)
    assert edges.threshold(flips(-100, [0, 1, 2]), "test") == (None, 0)


def test_threshold_widens_over_a_small_interleave():
    results = [(0.0, False), (0.1, True), (0.2, False), (0.3, True)]
    assert edges.threshold(results, "test") == pytest.approx((0.1, 0.2))


def test_threshold_refuses_reversed_decisions():
    results = [(delay, delay < 0) for delay in (-10, -5, 0, 5, 10)]
    with pytest.raises(ngspice.BenchError):
        edges.threshold(results, "test")


def test_targets_split_each_class_bracket():
    tests = flips(2.5, [0, 10], 30) + flips(2.5, [0, 10], 32) + flips(2.5, [0, 3], 31)
    wanted = edges.targets(tests, [31, 30, 31, 32])
    assert wanted == pytest.approx([1, 5, 2, 5])


def test_targets_open_a_class_side_by_the_margin():
    tests = flips(2.5, [0, 5], 30) + [(32, 4.0, True)]
    wanted = edges.targets(tests, [32])
    assert wanted == pytest.approx([(0 - edges.MARGIN_PS + 4) / 2])


def test_targets_need_a_flip():
    with pytest.raises(ngspice.BenchError):
        edges.targets(flips(100, [-50, 0, 50], 31), [31])


def test_brackets_close_only_when_narrow():
    narrow = flips(0.05, [0.0, 0.1], 30) + flips(-1.05, [-1.1, -1.0], 31)
    assert edges.brackets(narrow, [30, 31]) == {30: (0.0, 0.1), 31: (-1.1, -1.0)}
    assert edges.brackets(narrow, [30, 31, 32]) is None
    assert edges.brackets(flips(0.5, [0, 1], 30), [30]) is None


def test_offsets_take_the_class_farthest_from_zero():
    found = {30: (1.0, 1.2), 31: (-2.2, -2.0), 32: (0.0, 0.2)}
    offset, shift, resolution = edges.offsets(found)
    assert offset == pytest.approx(-2.1)
    assert shift == pytest.approx(3.2)
    assert resolution == pytest.approx(0.2)
    swapped = {30: (2.0, 2.2), 31: (-1.2, -1.0), 32: (0.0, 0.1)}
    assert edges.offsets(swapped)[0] == pytest.approx(2.1)


def test_clock_plan_places_presets_and_tests():
    divider = [0.0, 10e-9, 20e-9]
    starts, widths = edges.clock_plan(divider, [5.0, -5.0], [True, False], 100e-12)
    assert starts == pytest.approx([10e-9 - edges.PRESET_LATE - 100e-12, 10e-9 - 105e-12, 20e-9 - 95e-12])
    assert widths == [edges.PRESET_HIGH, edges.CLOCK_HIGH, edges.CLOCK_HIGH]


def test_settle_time_of_a_rising_and_a_falling_output():
    times = [0, 1e-9, 1.4e-9, 1.5e-9, 3e-9]
    rising = [0, 0, 0.5 * VDD, VDD, VDD]
    assert edges.settle_time(times, rising, 1e-9, 3e-9, True, VDD) == pytest.approx(0.4e-9)
    falling = [VDD - value for value in rising]
    assert edges.settle_time(times, falling, 1e-9, 3e-9, False, VDD) == pytest.approx(0.4e-9)


def test_pulses_place_each_edge():
    text = edges.pulses([3e-9, 1e-9], [0.5e-9, 0.5e-9], VDD, rise=10e-12)
    numbers = [float(word) for word in text.split()]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert pairs[1] == (pytest.approx(1e-9), 0.0)
    assert pairs[2] == (pytest.approx(1.01e-9), VDD)
    assert pairs[3] == (pytest.approx(1.5e-9), VDD)
    assert pairs[5] == (pytest.approx(3e-9), 0.0)


def test_pulses_refuse_an_overlap():
    with pytest.raises(ngspice.BenchError):
        edges.pulses([1e-9, 1.2e-9], [0.5e-9, 0.5e-9], VDD)

