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
