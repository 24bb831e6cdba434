import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import ngspice  # noqa: E402


def sine(frequency, amplitude, step=2e-12, stop=10e-9, phase=0.3):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [amplitude * math.sin(2 * math.pi * frequency * time + phase) for time in times]


def test_analyse_known_sine():
    frequency, amplitude = dco._analyse(*sine(3.125e9, 0.6))
    assert frequency == pytest.approx(3.125e9, rel=1e-5)
    assert amplitude == pytest.approx(0.6, rel=1e-3)


def test_analyse_tells_frequencies_apart():
    low, _ = dco._analyse(*sine(1.6e9, 0.6))
    high, _ = dco._analyse(*sine(3.2e9, 0.6))
    assert high / low == pytest.approx(2, rel=1e-4)


def test_analyse_refuses_a_dead_oscillator():
    times, values = sine(3e9, 0.01)
    with pytest.raises(ngspice.BenchError):
        dco._analyse(times, values)
    with pytest.raises(ngspice.BenchError):
        dco._analyse(times, [0.0] * len(times))


def test_analyse_refuses_a_growing_amplitude():
    times, values = sine(3e9, 1.0)
    growing = [value * time / times[-1] for time, value in zip(times, values)]
    with pytest.raises(ngspice.BenchError):
        dco._analyse(times, growing)


def test_analyse_refuses_a_short_run():
    times, values = sine(3e9, 0.6, stop=4e-9)
    with pytest.raises(ngspice.BenchError):
        dco._analyse(times, values)


def test_overlap_share_of_the_narrower_band():
    assert dco.overlaps([(3.00, 3.08), (3.04, 3.12)]) == [pytest.approx(50)]
    narrow_first = dco.overlaps([(3.00, 3.04), (3.02, 3.12)])
    narrow_second = dco.overlaps([(3.00, 3.10), (3.08, 3.12)])
    assert narrow_first == [pytest.approx(50)]
    assert narrow_second == [pytest.approx(50)]


def test_overlap_least_in_both_orders():
    bands = [(3.00, 3.08), (3.04, 3.12), (3.10, 3.18)]
    assert min(dco.overlaps(bands)) == pytest.approx(25)
    assert min(dco.overlaps(list(reversed([(-high, -low) for low, high in bands])))) == pytest.approx(25)


def test_gap_is_negative_overlap():
    assert dco.overlaps([(3.00, 3.04), (3.06, 3.10)]) == [pytest.approx(-50)]


def test_choose_prefers_the_centred_band():
    bands = [(3.00, 3.08), (3.04, 3.12), (3.10, 3.18)]
    assert dco.choose(bands, 3.075) == (1, 14)
    assert dco.choose(bands, 3.02) == (0, 8)


def test_choose_refuses_an_uncovered_target():
    with pytest.raises(ngspice.BenchError):
        dco.choose([(3.00, 3.08)], 3.2)


def test_code_bits_lsb_first():
    bits = dco.code_bits(1, 16, 512)
    assert bits[:4] == [1, 0, 0, 0]
    assert bits[4:9] == [0, 0, 0, 0, 1]
    assert bits[9:] == [0] * 9 + [1]
    with pytest.raises(ngspice.BenchError):
        dco.code_bits(16, 0, 0)


def tone(frequency, step=1e-12, stop=9e-9, phase=0.3, extra=None):
    """A sine sampled like a 1 ps run; extra(time) adds phase in cycles."""
    times = [index * step for index in range(int(stop / step) + 1)]
    values = []
    for time in times:
        cycles = frequency * time + (extra(time) if extra else 0.0)
        values.append(math.sin(2 * math.pi * cycles + phase))
    return times, values


def test_frequency_offset_resolves_a_fine_step():
    times, reference = tone(3.1e9)
    _, higher = tone(3.1e9 + 30e3)
    _, double = tone(3.1e9 + 60e3)
    reference_hz, offset = dco.frequency_offset(times, reference, higher, 3e-9)
    assert reference_hz == pytest.approx(3.1e9, rel=1e-5)
    assert offset == pytest.approx(30e3, rel=0.03)
    assert dco.frequency_offset(times, reference, double, 3e-9)[1] == pytest.approx(60e3, rel=0.03)


def test_frequency_offset_sign_follows_the_order():
    times, reference = tone(3.1e9)
    _, higher = tone(3.1e9 + 30e3)
    assert dco.frequency_offset(times, higher, reference, 3e-9)[1] == pytest.approx(-30e3, rel=0.03)


def test_frequency_offset_refuses_unlike_oscillators():
    times, reference = tone(3.1e9)
    _, other = tone(3.2e9)
    with pytest.raises(ngspice.BenchError):
        dco.frequency_offset(times, reference, other, 3e-9)


def test_frequency_offset_refuses_a_dead_or_short_record():
    times, reference = tone(3.1e9)
    with pytest.raises(ngspice.BenchError):
        dco.frequency_offset(times, reference, [0.0] * len(times), 3e-9)
    short, values = tone(3.1e9, stop=3.5e-9)
    with pytest.raises(ngspice.BenchError):
        dco.frequency_offset(short, values, values, 3e-9)


def phase_step(up, down, step_hz, jump_s, frequency):
    """Extra cycles of an oscillator that runs step_hz faster from up to down and jumps ahead by jump_s at up."""
    def extra(time):
        held = min(max(time - up, 0.0), down - up)
        return step_hz * held + (jump_s * frequency if time > up else 0.0)
    return extra


@pytest.mark.parametrize("jump_s", [0.3e-12, -0.3e-12, 0.0])
def test_toggle_phase_finds_the_extra_phase(jump_s):
    frequency, step_hz = 3.1e9, 5e6
    times, reference = tone(frequency)
    _, toggled = tone(frequency, extra=phase_step(3e-9, 5e-9, step_hz, jump_s, frequency))
    cost = dco.toggle_phase(times, reference, toggled, 3e-9, 5e-9, step_hz)
    assert cost == pytest.approx(jump_s, abs=0.01e-12)


def test_toggle_phase_ignores_a_constant_lag():
    frequency, step_hz = 3.1e9, 30e3
    times, reference = tone(frequency)
    _, toggled = tone(frequency, phase=0.31, extra=phase_step(3e-9, 5e-9, step_hz, 0.0, frequency))
    assert dco.toggle_phase(times, reference, toggled, 3e-9, 5e-9, step_hz) == pytest.approx(0, abs=0.01e-12)


def test_carries_cover_every_bit():
    pairs = dco.carries()
    assert len(pairs) == dco.FINE_BITS
    assert (0, 1) in pairs and (31, 32) in pairs and (dco.FINE_MID - 1, dco.FINE_MID) in pairs
    assert all(high == low + 1 and high & low == 0 for low, high in pairs)


def test_level_of_a_sine_on_an_offset():
    times, values = sine(3.1e9, 0.6)
    mean, swing = dco.level(times, [0.65 + value for value in values], start=3.5e-9)
    assert mean == pytest.approx(0.65, abs=0.01)
    assert swing == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(ngspice.BenchError):
        dco.level(times, values, start=20e-9)


def test_deck_groups_keep_pairs_together():
    groups = dco.deck_groups(dco.carries())
    assert [pair for group in groups for pair in group] == dco.carries()
    assert all(len({code for pair in group for code in pair}) <= dco.DECK_POINTS for group in groups)
    assert dco.deck_groups([(0, 1), (1, 2), (3, 4)], size=3) == [[(0, 1), (1, 2)], [(3, 4)]]
