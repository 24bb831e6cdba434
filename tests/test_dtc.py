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


def test_code_range_is_checked():
    with pytest.raises(ngspice.BenchError):
        dtc.run_codes(None, "unused", [0, 2048])
    with pytest.raises(ngspice.BenchError):
        dtc.run_codes(None, "unused", [])


def test_crossings_place_a_smooth_edge_between_samples():
    centre, width = 1.234e-9, 30e-12
    times = [index * 11e-12 for index in range(300)]
    values = [0.9 * (1 + math.tanh((time - centre) / width)) for time in times]
    found = dtc.crossings(times, values, 0.9)
    assert len(found) == 1
    assert found[0] == pytest.approx(centre, abs=0.05e-12)


def test_crossings_ignore_falling_edges():
    times = [index * 10e-12 for index in range(200)]
    values = [1.8 if 0.5e-9 < time < 1.2e-9 else 0.0 for time in times]
    found = dtc.crossings(times, values, 0.9)
    assert len(found) == 1
    assert 0.49e-9 < found[0] < 0.52e-9
