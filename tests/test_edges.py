import types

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
    assert wanted == pytest.approx([1, 3, 2, 3])


def test_targets_keep_a_wide_class_near_the_others():
    tests = flips(2.5, [0, 3], 31) + flips(2.5, [-50, 50], 30)
    wanted = edges.targets(tests, [30])
    assert wanted == pytest.approx([(-edges.MARGIN_PS + 3 + edges.MARGIN_PS) / 2])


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



DIVIDER = """.subckt velspur_div in ratio0 ratio1 restart out outb vdd vss
xmaster om ckob dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
xreset om rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp omb om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn omb om vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslave os cko omb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out os vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutn out os vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbp outb omb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutbn outb omb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap tap os vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcount count ratio0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell in ratio0 ratio1 restart velspur_divcell
cw_out out vss 3f
cw_in in vss 1f
.ends
"""


def stage_names(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


def test_output_stage_takes_the_flop_drivers_and_loads():
    stage = edges.output_stage(DIVIDER)
    lines = stage.splitlines()
    assert lines[0] == ".subckt divider_output cko ckob dn rstb out outb vdd vss"
    assert lines[-1] == ".ends divider_output"
    assert sorted(stage_names(stage)) == sorted(["xmaster", "xreset", "xinvp", "xinvn", "xslave", "xoutp", "xoutn",
                                                 "xoutbp", "xoutbn", "xtap", "cw_out"])
    assert "$" not in stage


def test_output_stage_needs_every_input():
    without_reset = "\n".join(line for line in DIVIDER.splitlines() if not line.startswith("xreset"))
    with pytest.raises(ngspice.BenchError, match="rstb"):
        edges.output_stage(without_reset)


def test_output_stage_refuses_a_gate_from_outside():
    stray = DIVIDER.replace("xtap tap os", "xtap os stray")
    with pytest.raises(ngspice.BenchError, match="stray"):
        edges.output_stage(stray)


def test_output_stage_needs_the_divider():
    with pytest.raises(ngspice.BenchError):
        edges.output_stage(DIVIDER.replace(".ends", ""))
    with pytest.raises(ngspice.BenchError):
        edges.output_stage(DIVIDER.replace("velspur_div ", "velspur_other "))


PERIOD = 1 / 3.125e9


RAMP = 1e6


def recorded(edge_times, stop, clock_at=1.05e-9, high=1e-9):
    """A slow ramp as every output stage input, divider pulses high for high from edge_times and one probe clock
    edge. The ramp tells each replayed point's recorded time and stays within the join limit between windows."""
    times = [index * 5e-12 for index in range(int(stop / 5e-12) + 1)]
    ramp = [RAMP * time for time in times]
    divider = [VDD if any(edge <= time < edge + high for edge in edge_times) else 0.0 for time in times]
    clock = [VDD if clock_at <= time < clock_at + 1e-9 else 0.0 for time in times]
    return times, [ramp, ramp, ramp], divider, clock


def test_recording_windows_sit_on_the_period_grid():
    edge_times = [5e-9 + index * 10 * PERIOD + 0.3 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times, 30e-9)
    recording = edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])
    assert sorted(recording.windows) == [30, 31, 32]
    start, position, fall = recording.windows[30]
    assert start / PERIOD == pytest.approx(round(start / PERIOD))
    assert start + position == pytest.approx(edge_times[2], abs=3e-12)
    assert fall - position == pytest.approx(1e-9, abs=3e-12)
    assert recording.windows[31][0] + recording.windows[31][1] == pytest.approx(edge_times[3], abs=3e-12)
    assert recording.buffer_delay == pytest.approx(0.05e-9, abs=3e-12)


def test_recording_needs_every_edge_and_one_probe():
    edge_times = [5e-9 + index * 10 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times[:4], 30e-9)
    with pytest.raises(ngspice.BenchError):
        edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])
    times, inputs, divider, clock = recorded(edge_times, 30e-9)
    with pytest.raises(ngspice.BenchError):
        edges.Recording(times, inputs, divider, [0.0] * len(times), VDD, [31, 30, 31, 32])
    times, inputs, divider, clock = recorded(edge_times, edge_times[-1] + 1e-9)
    with pytest.raises(ngspice.BenchError):
        edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])


def test_recording_needs_the_fall_of_every_pulse():
    edge_times = [5e-9 + index * 32 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times, edge_times[-1] + 10e-9, high=7e-9)
    assert edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32]).windows[32][2] > 7e-9
    times, inputs, divider, clock = recorded(edge_times, edge_times[-1] + 6e-9, high=7e-9)
    with pytest.raises(ngspice.BenchError, match="32"):
        edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])


def test_replay_shifts_each_window_to_its_slot():
    edge_times = [5e-9 + index * 10 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times, 30e-9)
    recording = edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])
    span = edges.SLOT_PERIODS * PERIOD
    points = recording.replay([32, 30], [(0.0, span), (span, span)])
    assert len(points) == 3
    trace = points[0]
    assert all(later[0] > earlier[0] for earlier, later in zip(trace, trace[1:]))
    assert trace[0] == (0.0, pytest.approx(RAMP * recording.windows[32][0]))
    middle = [value for time, value in trace if abs(time - 1.5 * span) < 2.6e-12][0]
    assert middle == pytest.approx(RAMP * (recording.windows[30][0] + 0.5 * span), abs=RAMP * 3e-12)
    assert trace[-1] == (pytest.approx(2 * span), pytest.approx(RAMP * (recording.windows[30][0] + span)))


def test_replay_takes_slots_of_their_own_length():
    edge_times = [5e-9 + index * 32 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times, 60e-9)
    recording = edges.Recording(times, inputs, divider, clock, VDD, [31, 30, 31, 32])
    long, short = 25 * PERIOD, 16 * PERIOD
    trace = recording.replay([31, 30], [(0.0, long), (long, short)])[1]
    at_join = [value for time, value in trace if abs(time - long) < 1e-15]
    assert at_join == [pytest.approx(RAMP * recording.windows[30][0])]
    assert max(time for time, _ in trace if time < long) > long - 6e-12
    assert trace[-1] == (pytest.approx(long + short), pytest.approx(RAMP * (recording.windows[30][0] + short)))


def pulse_recording(high, stop=70e-9):
    """Recording whose third input is low from a period before each edge until high after it, as dn is."""
    edge_times = [5e-9 + index * 32 * PERIOD + 0.3 * PERIOD for index in range(5)]
    times, inputs, divider, clock = recorded(edge_times, stop, high=high)
    data = [0.0 if any(edge - PERIOD <= time < edge + high - PERIOD for edge in edge_times) else VDD
            for time in times]
    flat = [0.0] * len(times)
    return edges.Recording(times, [flat, flat, data], divider, clock, VDD, [31, 30, 31, 32])


def test_replay_refuses_a_join_inside_the_pulse():
    recording = pulse_recording(5e-9)
    span = edges.SLOT_PERIODS * PERIOD
    with pytest.raises(ngspice.BenchError, match="steps"):
        recording.replay([30, 31], [(0.0, span), (span, span)])


def test_replay_joins_after_the_pulse_without_a_step():
    recording = pulse_recording(5e-9)
    slots = [30, 31, 32, 30]
    placed = edges.layout(recording.windows, slots, [0.0] * len(slots), PERIOD)
    data = recording.replay(slots, placed)[2]
    for begin, _ in placed[1:]:
        around = [value for time, value in data if begin - 20e-12 <= time <= begin + 20e-12]
        assert around and all(value == pytest.approx(VDD) for value in around)


def test_window_periods_keep_the_slot_for_a_short_pulse():
    edge, fall = 8.7 * PERIOD, 11 * PERIOD
    assert edges.window_periods(edge, fall, 0.0, PERIOD) == edges.SLOT_PERIODS
    assert edges.window_periods(edge, fall, 80e-12, PERIOD) == edges.SLOT_PERIODS


def test_window_periods_hold_the_pulse_until_out_falls():
    edge = 8.7 * PERIOD
    for fall_periods in (15.2, 17.0, 18.4):
        fall = edge + fall_periods * PERIOD
        periods = edges.window_periods(edge, fall, 0.0, PERIOD)
        assert (periods - 1) * PERIOD < fall + edges.PULSE_MARGIN <= periods * PERIOD


def test_window_periods_hold_an_early_read():
    edge, fall = 8.7 * PERIOD, 11 * PERIOD
    lead = 3e-9
    periods = edges.window_periods(edge, fall, lead, PERIOD)
    clock_end = edge + lead + edges.CLOCK_HIGH + edges.CLOCK_RISE
    assert clock_end + edges.READ_MARGIN <= periods * PERIOD < clock_end + edges.READ_MARGIN + PERIOD
    assert edges.window_periods(edge, fall, 1.5e-9, PERIOD) < periods


def test_layout_places_slots_back_to_back():
    windows = {30: (0.0, 8.7 * PERIOD, 24.0 * PERIOD), 31: (0.0, 8.7 * PERIOD, 10.0 * PERIOD)}
    placed = edges.layout(windows, [31, 30, 31], [0.0, 0.0, 3e-9], PERIOD)
    assert [round(span / PERIOD, 6) for _, span in placed] == [16, 25, 23]
    assert [round(begin / PERIOD, 6) for begin, _ in placed] == [0, 16, 41]


def read(ratio, difference, decision):
    return (ratio, difference, decision, None if decision is None else 0.1e-9)


EARLY_CASES = [(30, -3000.0), (30, -1500.0), (31, -600.0)]


def test_misreads_count_the_late_reads():
    found = [read(30, -3001.2, True), read(30, -1499.0, False), read(31, -600.4, True)]
    assert edges.misreads(found, EARLY_CASES, "test") == 2
    right = [read(ratio, difference, False) for ratio, difference in EARLY_CASES]
    assert edges.misreads(right, EARLY_CASES, "test") == 0


def test_misreads_refuse_a_missing_read():
    found = [read(30, -3000.0, False), read(30, -1500.0, False)]
    with pytest.raises(ngspice.BenchError):
        edges.misreads(found, EARLY_CASES, "test")


def test_misreads_refuse_an_undecided_read():
    found = [read(30, -3000.0, False), read(30, -1500.0, None), read(31, -600.0, False)]
    with pytest.raises(ngspice.BenchError, match="no decision"):
        edges.misreads(found, EARLY_CASES, "test")


def test_misreads_refuse_a_read_of_another_case():
    shifted = [read(30, -3000.0, False), read(30, -600.0, False), read(31, -600.0, False)]
    with pytest.raises(ngspice.BenchError):
        edges.misreads(shifted, EARLY_CASES, "test")
    swapped = [read(30, -3000.0, False), read(31, -1500.0, False), read(31, -600.0, False)]
    with pytest.raises(ngspice.BenchError):
        edges.misreads(swapped, EARLY_CASES, "test")


def detector_waves(levels, edge_times, clock_times):
    """Detector pins with q holding each level from just after each clock edge."""
    times = [index * 10e-12 for index in range(3001)]
    late = []
    for time in times:
        held = [level for clock, level in zip(clock_times, levels) if clock + 50e-12 <= time]
        late.append(held[-1] if held else 0.0)
    return types.SimpleNamespace(times=times, late=late, vdd=VDD, clocks=list(clock_times), rising=list(edge_times))


def test_decisions_give_none_for_an_undecided_read():
    slot_edges = [2e-9, 10e-9, 20e-9]
    clocks = [10e-9 - 2.6e-9, 13e-9, 20e-9 - 2.6e-9, 21.5e-9]
    waves = detector_waves([VDD, 0.0, VDD, VDD / 2], slot_edges, clocks)
    found = edges.decisions(waves, "test", slot_edges, [30, 31], [True, True])
    assert [(ratio, round(difference), decision) for ratio, difference, decision, _ in found] == [
        (30, -3000, False), (31, -1500, None)]
    with pytest.raises(ngspice.BenchError, match="no decision"):
        edges.misreads(found, [(30, -3000.0), (31, -1500.0)], "test")


def test_decisions_refuse_a_preset_that_left_q_early():
    slot_edges = [2e-9, 10e-9]
    waves = detector_waves([0.0, 0.0], slot_edges, [10e-9 - 2.6e-9, 13e-9])
    with pytest.raises(ngspice.BenchError, match="preset"):
        edges.decisions(waves, "test", slot_edges, [30], [True])


def test_supply_power_over_a_period():
    waves = types.SimpleNamespace(times=[0, 1e-9, 5e-9, 6e-9], current=[-1e-3, -1e-3, -1e-3, 0.0], vdd=VDD)
    assert edges.supply_power(waves, 1e-9, 5e-9) == pytest.approx(1e-3 * VDD)
    assert edges.supply_power(waves, 1e-9, 5e-9, 8e-9) == pytest.approx(0.5e-3 * VDD)
