import copy
import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import jitter, loop, noise, params  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model" / "tt.json"


@pytest.fixture(scope="module")
def typical():
    return params.Parameters.load(EXAMPLE)


def test_round_trip(typical, tmp_path):
    typical.save(tmp_path / "copy.json")
    again = params.Parameters.load(tmp_path / "copy.json")
    assert again == typical


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="no such file"):
        params.Parameters.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.Parameters.load(path)


@pytest.mark.parametrize("change", ["drop_offset", "short_carries", "text_delay", "two_ratios"])
def test_incomplete_set_fails(tmp_path, change):
    data = json.loads(EXAMPLE.read_text())
    if change == "drop_offset":
        del data["detector_offset_s"]
    elif change == "short_carries":
        data["dco"]["carries"] = data["dco"]["carries"][:-1]
    elif change == "text_delay":
        data["dtc"]["delays_s"][3] = "fast"
    else:
        del data["divider_delay_s"]["32"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.Parameters.load(path)


def test_oscillator_meets_its_points(typical):
    oscillator = params.Oscillator(typical.dco)
    # the law carries the fine weights to the ends of the range within 0.05%, and every point at the carries'
    # own fine code is met closely
    for coarse, medium, fine, hertz in typical.dco.points:
        tolerance = 1e-5 if fine == 512 and 0 < coarse < 15 else 5e-4
        assert oscillator.frequency(coarse, medium, fine) == pytest.approx(hertz, rel=tolerance)


def test_oscillator_carries_and_temperature(typical):
    oscillator = params.Oscillator(typical.dco)
    coarse, medium = typical.dco.carry_band
    table = oscillator.fine_table(coarse, medium)
    steps = {(low, high): step for low, high, step in typical.dco.carries}
    for (low, high), step in steps.items():
        assert table[high] - table[low] == pytest.approx(step, rel=0.03)
    assert numpy.all(numpy.diff(table) > 0)
    hot = oscillator.frequency(coarse, medium, 512, 25.0) - oscillator.frequency(coarse, medium, 512)
    assert hot == pytest.approx(25 * typical.dco.slope_hz_per_c)
    assert hot < 0


def test_delay_meets_its_codes_and_table(typical):
    delay = params.Delay(typical.dtc)
    for code, value in zip(typical.dtc.codes, typical.dtc.delays_s):
        assert delay(code) == pytest.approx(value, abs=1e-18)
    period = 320e-12
    table = delay.table(period, base=32)
    for index, entry in enumerate(table):
        assert delay(entry) - delay(32) == pytest.approx(index * period / 16, abs=0.5e-12)


def test_delay_bit_weights_shape_between_codes():
    lsb = 0.4e-12
    weights = [lsb * (1 << bit) for bit in range(11)]
    weights[2] += 0.3e-12
    codes = list(range(0, 2047, 8)) + [2047]
    exact = [sum(((code >> bit) & 1) * weights[bit] for bit in range(11)) for code in codes]
    delay = params.Delay(params.Dtc(codes, exact, weights))
    # 11 to 12 switches bit 2 in and bits 0 and 1 out, between measured codes 8 and 16
    assert delay(12) - delay(11) == pytest.approx(lsb + 0.3e-12, abs=1e-16)
    assert delay(4) - delay(3) == pytest.approx(lsb + 0.3e-12, abs=1e-16)
    assert delay(16) == pytest.approx(exact[2], abs=1e-18)


def test_gears_for_typical():
    found = loop.gears(27.47e3, 3.125e9, 100e6)
    assert (found.beta_fast, found.beta_track, found.alpha_fast, found.alpha_track) == (14, 2, 224, 16)


def test_dco_noise_level():
    # -110 dBc/Hz at 1 MHz at 3.125 GHz grows the time error by 0.101 ps a reference cycle
    rms = noise.dco_frequency_rms(-110.0, 1e6, 3.125e9, 100e6)
    assert rms * 1e-8 / 3.125e9 == pytest.approx(0.1012e-12, rel=0.01)


def test_flicker_corner():
    sequence = noise.sequence(numpy.random.default_rng(5), 1 << 16, 1.0, corner_hz=1e6, rate_hz=100e6)
    power = numpy.abs(numpy.fft.rfft(sequence)) ** 2
    frequencies = numpy.fft.rfftfreq(sequence.size, 1e-8)
    low = power[(frequencies > 50e3) & (frequencies < 150e3)].mean()
    high = power[frequencies > 20e6].mean()
    assert low / high == pytest.approx(1 + 1e6 / 100e3, rel=0.25)


def test_band_rms_known_answers():
    rate = 100e6
    index = numpy.arange(1 << 15)
    tone = 1e-12 * numpy.sin(2 * numpy.pi * 1e6 * index / rate)
    assert jitter.band_rms(tone, rate) == pytest.approx(1e-12 / numpy.sqrt(2), rel=0.01)
    assert jitter.band_rms(1e-12 * numpy.sin(2 * numpy.pi * 30e6 * index / rate), rate) < 1e-15
    white = numpy.random.default_rng(2).normal(0.0, 1e-12, index.size)
    assert jitter.band_rms(white, rate) == pytest.approx(1e-12 * numpy.sqrt(2 * 19.99e6 / rate), rel=0.05)
    with pytest.raises(ValueError):
        jitter.band_rms(white[:10], rate)


def test_output_share():
    assert jitter.output_share(1e-12, 3.2e9) == pytest.approx(1e-12 * numpy.sqrt(2 * 19.99e6 / 3.2e9))


def test_unknown_source_fails(typical):
    with pytest.raises(loop.LoopError):
        loop.Loop(typical, 31.25, sources=("coil",))


def test_bandwidth_of_typical(typical):
    model = loop.Loop(typical, 31.25, start_error_s=0.0, sources=noise.SOURCES, seed=4)
    model.step(2000)
    record = model.step(4000)
    assert 1.5e6 < jitter.bandwidth(model, record) < 4e6


def test_figures_fail_on_a_missing_set(tmp_path, capsys):
    from velspur import figures
    assert figures.main([str(tmp_path / "none.json")]) == 1
    assert "no such file" in capsys.readouterr().err
