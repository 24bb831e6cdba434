import math

import pytest

import dtc
import ngspice

PERIOD = 320e-12


def straight(step_s, top=2047, offset_s=400e-12):
    codes = list(range(top + 1))
    return codes, [offset_s + step_s * code for code in codes]


def test_table_of_a_straight_line():
    codes, delays = straight(0.25e-12)
    entries = dtc.table(codes, delays, PERIOD)
    assert len(entries) == 17
    assert entries[0] == 0
    assert entries[16] == pytest.approx(1280, abs=1e-6)
    assert entries[4] == pytest.approx(320, abs=1e-6)


def test_table_scales_with_the_step():
    codes, delays = straight(0.5e-12)
    assert dtc.table(codes, delays, PERIOD)[16] == pytest.approx(640, abs=1e-6)


def test_table_interpolates_between_codes():
    codes, delays = straight(0.3e-12)
    assert dtc.table(codes, delays, PERIOD)[16] == pytest.approx(320 / 0.3, abs=1e-6)


def test_table_refuses_a_falling_delay():
    codes, delays = straight(0.25e-12)
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes, list(reversed(delays)), PERIOD)


def test_table_refuses_a_short_span():
    codes, delays = straight(0.1e-12, top=1000)
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes, delays, PERIOD)


def test_table_refuses_garbage():
    codes, delays = straight(0.25e-12)
    broken = list(delays)
    broken[10] = math.nan
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes, broken, PERIOD)
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes[1:], delays[1:], PERIOD)
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes, delays[:-1], PERIOD)
    with pytest.raises(ngspice.BenchError):
        dtc.table(codes, delays, 0)


def test_linearity_finds_a_planted_bow():
    # a cosine over exactly one period is orthogonal to the fitted line, so it stays whole
    step, span_codes, amplitude = 0.25e-12, 1280, 1e-12
    codes = list(range(2048))
    delays = [step * code + amplitude * math.cos(2 * math.pi * code / span_codes) for code in codes]
    peak, harmonic = dtc.linearity(codes, delays, PERIOD)
    assert peak == pytest.approx(amplitude, rel=0.02)
    assert harmonic == pytest.approx(amplitude, rel=0.02)


def test_linearity_separates_the_first_harmonic():
    step, span_codes = 0.25e-12, 1280
    codes = list(range(2048))
    delays = [step * code + 1e-12 * math.cos(2 * math.pi * code / span_codes)
              + 0.5e-12 * math.cos(6 * math.pi * code / span_codes) for code in codes]
    peak, harmonic = dtc.linearity(codes, delays, PERIOD)
    assert peak == pytest.approx(1.5e-12, rel=0.02)
    assert harmonic == pytest.approx(1e-12, rel=0.02)


def test_linearity_of_a_straight_line_is_zero():
    codes, delays = straight(0.2e-12)
    peak, harmonic = dtc.linearity(codes, delays, PERIOD)
    assert peak < 1e-18
    assert harmonic < 1e-18


def test_code_schedule_changes_after_the_falling_edge():
    points = dtc.code_schedule([0, 1, 3, 2])
    times = [time for time, _ in points[0][1:]]
    falling = [dtc.FIRST_EDGE + (index + dtc.WARM_UP - 1) * dtc.REFERENCE_PERIOD + dtc.REFERENCE_PERIOD / 2
               for index in (1, 3)]
    assert times[0] == pytest.approx(falling[0] + dtc.CODE_LAG)
    assert times[2] == pytest.approx(falling[1] + dtc.CODE_LAG)
    assert [level for _, level in points[0]] == [0, 0, 1, 1, 0]
    assert [level for _, level in points[1]] == [0, 0, 1]


def test_edge_windows_hold_the_tolerances_around_every_rising_edge():
    lines = dtc.window_lines(3)
    stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when time = ")]
    options = [line[len("option "):] for line in lines if line.startswith("option ")]
    cycles = 3 + dtc.WARM_UP
    assert len(stops) == 2 * cycles
    assert lines.index("run") == 1 + len(stops)
    assert options[0] == dtc.RESET_OPTIONS
    assert options[1:] == [dtc.EDGE_OPTIONS, dtc.RESET_OPTIONS] * cycles
    assert lines.count("resume") == len(stops)
    for cycle in range(cycles):
        edge = dtc.FIRST_EDGE + cycle * dtc.REFERENCE_PERIOD
        assert stops[2 * cycle] == pytest.approx(edge - dtc.WINDOW_BEFORE)
        assert stops[2 * cycle + 1] == pytest.approx(edge + dtc.WINDOW_AFTER)
    # the code changes in the looser part of the cycle
    change = dtc.FIRST_EDGE + dtc.REFERENCE_PERIOD / 2 + dtc.CODE_LAG
    assert dtc.WINDOW_AFTER < change - dtc.FIRST_EDGE < dtc.REFERENCE_PERIOD - dtc.WINDOW_BEFORE


def test_code_range_is_checked():
    with pytest.raises(ngspice.BenchError):
        dtc.run_codes(None, "unused", [0, 2048])
    with pytest.raises(ngspice.BenchError):
        dtc.run_codes(None, "unused", [])


def test_bit_steps_toggle_one_bit_each():
    steps = dtc.bit_steps()
    assert len(steps) == len(dtc.PLACES) * dtc.BITS
    for bit, lower, upper in steps:
        assert upper - lower == 1 << bit
        assert not lower & (1 << bit)
        assert 0 <= lower < upper <= dtc.TOP_CODE
    assert (0, 340, 341) in steps
    assert (10, 341, 1365) in steps
    assert (10, 1023, 2047) in steps


def test_fine_codes_cover_the_span():
    codes = dtc.fine_codes(381.5)
    assert codes[0] == 0
    assert {after - before for before, after in zip(codes, codes[1:])} == {dtc.FINE_STEP}
    assert codes[-1] >= 381.5 * 1.02
    assert dtc.fine_codes(5000)[-1] <= dtc.TOP_CODE


def grid_and_steps():
    grid = sorted(set(dtc.coarse_codes()) | set(dtc.fine_codes(1300)))
    steps = dtc.bit_steps()
    codes = sorted(set(grid) | {code for _, lower, upper in steps for code in (lower, upper)})
    return grid, steps, codes


def test_bit_errors_of_a_straight_line_are_zero():
    grid, steps, codes = grid_and_steps()
    delays = [400e-12 + 0.25e-12 * code for code in codes]
    errors = dtc.bit_errors(codes, delays, steps, grid)
    assert max(abs(error) for error in errors) < 1e-6


def test_bit_errors_find_a_short_bit_with_its_sign():
    # bit 1 is 0.5 LSB short, and the top grid code 2047 carries that error into the step of bit 10 below it
    grid, steps, codes = grid_and_steps()
    lsb = 0.25e-12
    delays = [400e-12 + lsb * code - 0.5 * lsb * ((code >> 1) & 1) for code in codes]
    errors = dtc.bit_errors(codes, delays, steps, grid)
    for (bit, lower, upper), error in zip(steps, errors):
        expected = -0.5 if bit == 1 else 0.5 * 1024 / 1023.5 if upper == dtc.TOP_CODE else 0.0
        assert error == pytest.approx(expected, abs=1e-6)


def test_bit_errors_scale_with_the_local_lsb():
    grid, steps, codes = grid_and_steps()
    lsb = 0.5e-12
    delays = [400e-12 + lsb * code + 2 * lsb * (code & 1) for code in codes]
    errors = dtc.bit_errors(codes, delays, steps, grid)
    assert max(errors) == pytest.approx(2.0, abs=1e-6)


def test_bit_errors_refuse_a_missing_code():
    grid, steps, codes = grid_and_steps()
    delays = [0.25e-12 * code for code in codes]
    with pytest.raises(ngspice.BenchError):
        dtc.bit_errors(codes[:-1], delays[:-1], steps, grid)
    with pytest.raises(ngspice.BenchError):
        dtc.bit_errors([code for code in codes if code != 341], [0.25e-12 * code for code in codes if code != 341],
                       steps, grid)


@pytest.mark.parametrize("early, late", [(0.8e-12, -1.1e-12), (1.1e-12, -0.8e-12)])
def test_linearity_counts_codes_off_the_grid(early, late):
    codes, delays = straight(0.25e-12)
    delays[13] += early
    delays[14] += late
    peak, harmonic = dtc.linearity(codes, delays, PERIOD)
    assert peak == pytest.approx(1.1e-12, rel=1e-6)
    assert harmonic < 1e-18


def test_linearity_harmonic_of_a_sine():
    # the gain fit takes part of a sine over one period, and leaves 1 - 6 / pi^2 of its first harmonic
    step, amplitude = 0.25e-12, 0.6e-12
    span = dtc.DCO_PERIOD / step
    codes = list(range(0, 2048, 8))
    delays = [step * code + amplitude * math.sin(2 * math.pi * code / span) for code in codes]
    _, harmonic = dtc.linearity(codes, delays)
    assert harmonic == pytest.approx((1 - 6 / math.pi ** 2) * amplitude, rel=0.05)


def test_linearity_harmonic_of_a_cosine_over_a_partial_grid():
    # a step of 0.3 ps puts the span end at code 1093.3, between grid codes
    step, amplitude = 0.3e-12, 0.7e-12
    span = dtc.DCO_PERIOD / step
    codes = list(range(0, 2048, 8))
    delays = [step * code + amplitude * math.cos(2 * math.pi * code / span) for code in codes]
    peak, harmonic = dtc.linearity(codes, delays)
    assert harmonic == pytest.approx(amplitude, rel=0.03)
    assert peak == pytest.approx(amplitude, rel=0.05)


def edge_times(count, delays, first=True):
    starts = [dtc.FIRST_EDGE + cycle * dtc.REFERENCE_PERIOD + 30e-12 * (cycle % 3)
              for cycle in range(0 if first else 1, dtc.WARM_UP + count)]
    ends = [start + 1e-9 for start in starts[:len(starts) - count]]
    ends += [start + delay for start, delay in zip(starts[-count:], delays)]
    return starts, ends


def test_pair_edges_skips_the_warm_up_and_keeps_the_order():
    delays = [0.9e-9, 1.3e-9, 0.7e-9]
    starts, ends = edge_times(3, delays)
    assert dtc.pair_edges(starts, ends, 3) == pytest.approx(delays, abs=1e-15)


def test_pair_edges_takes_a_missing_first_edge():
    delays = [1.1e-9, 0.8e-9]
    starts, ends = edge_times(2, delays, first=False)
    assert dtc.pair_edges(starts, ends, 2) == pytest.approx(delays, abs=1e-15)


def test_pair_edges_refuses_missing_and_extra_edges():
    delays = [1.1e-9, 0.8e-9]
    starts, ends = edge_times(2, delays)
    with pytest.raises(ngspice.BenchError):
        dtc.pair_edges(starts[:-1], ends, 2)
    with pytest.raises(ngspice.BenchError):
        dtc.pair_edges(starts[:2] + starts[3:], ends, 2)
    with pytest.raises(ngspice.BenchError):
        dtc.pair_edges(sorted(starts + [starts[-1] + 4e-9]), ends, 2)
    with pytest.raises(ngspice.BenchError):
        dtc.pair_edges(starts, ends[:-1], 2)
    with pytest.raises(ngspice.BenchError):
        dtc.pair_edges(starts, sorted(ends + [starts[-1] + 2e-9]), 2)


# start-up drift probe

def ramps(edges, times, vdd=1.8, rise=50e-12, width=2e-9):
    """A line that rises through half supply at each edge and falls width later."""
    values = []
    for time in times:
        level = 0.0
        for edge in edges:
            if edge - rise <= time <= edge + width:
                level = min(1.0, (time - edge + rise / 2) / rise) if time < edge + rise / 2 else 1.0
        values.append(vdd * max(level, 0.0))
    return values


def drift_lines(offset_drift, delay_drift, start=1e-9, cycles=8):
    times = [index * 5e-12 for index in range(int((start + (cycles + 1) * 10e-9) / 5e-12))]
    refs = [start + (cycle + 0.5) * 10e-9 + 0.6e-9 + offset_drift * cycle for cycle in range(cycles)]
    dtcs = [ref + 1.2e-9 + delay_drift * cycle for cycle, ref in enumerate(refs)]
    return times, ramps(refs, times), ramps(dtcs, times)


def test_the_drift_probe_splits_the_reference_buffer_from_the_dtc():
    times, ckref, ckdtc = drift_lines(0.05e-12, -0.02e-12)
    offsets, delays = dtc.drift_edges(times, ckref, ckdtc, 0.9)
    assert len(offsets) == len(delays) == 8
    assert offsets[0][1] == pytest.approx(0.6e-9, abs=1e-13)
    assert offsets[5][1] - offsets[0][1] == pytest.approx(5 * 0.05e-12, abs=2e-15)
    assert delays[5][1] - delays[0][1] == pytest.approx(-5 * 0.02e-12, abs=2e-15)
    assert delays[0][0] == pytest.approx(offsets[0][0] + 0.6e-9, abs=1e-13)


def test_a_probe_whose_ckref_is_not_the_sine_s_or_never_reaches_ckdtc_fails():
    times, ckref, ckdtc = drift_lines(0.0, 0.0)
    with pytest.raises(ngspice.BenchError):
        dtc.drift_edges(times, ckref, ckdtc, 0.9, start=5e-9)
    with pytest.raises(ngspice.BenchError):
        dtc.drift_edges(times, ckref, [0.0] * len(times), 0.9)
