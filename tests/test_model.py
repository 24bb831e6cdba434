import copy
import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import jitter, logic, loop, noise, params  # noqa: E402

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


@pytest.mark.parametrize("change", ["drop_offset", "short_carries", "text_delay", "two_ratios", "drop_high_time"])
def test_incomplete_set_fails(tmp_path, change):
    data = json.loads(EXAMPLE.read_text())
    if change == "drop_offset":
        del data["detector_offset_s"]
    elif change == "drop_high_time":
        del data["divider_high_periods"]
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


@pytest.mark.parametrize("field, value", [
    *(("divider_high_periods", high) for high in (0.0, -2.2, float("nan"), float("inf"), 30.0, "long")),
    *(("divider_release_s", release) for release in (0.0, -7.2e-10, float("nan"), float("inf"), "late"))])
def test_a_divider_figure_out_of_its_range_fails(tmp_path, field, value):
    data = json.loads(EXAMPLE.read_text())
    data[field] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.Parameters.load(path)


def test_a_divider_release_is_optional_and_kept(typical, tmp_path):
    assert typical.divider_release_s == 949.1e-12
    data = json.loads(EXAMPLE.read_text())
    del data["divider_release_s"]
    assert params.Parameters.from_dict(data).divider_release_s is None
    data["divider_release_s"] = 7.2e-10
    path = tmp_path / "release.json"
    path.write_text(json.dumps(data))
    loaded = params.Parameters.load(path)
    assert loaded.divider_release_s == 7.2e-10
    loaded.save(tmp_path / "copy.json")
    assert params.Parameters.load(tmp_path / "copy.json") == loaded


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


def test_loops_on_equal_figures_share_one_oscillator_and_its_tables(typical):
    first = loop.Loop(typical, 31.25, cold=True)
    assert loop.Loop(copy.deepcopy(typical), 30.72, cold=True).oscillator is first.oscillator
    assert copy.deepcopy(first).oscillator is first.oscillator
    changed = copy.deepcopy(typical)
    changed.dco.slope_hz_per_c *= 2
    assert loop.Loop(changed, 31.25, cold=True).oscillator is not first.oscillator

    # what a loop reads is what a fresh oscillator gives, and a caller's change to a table stays its own
    fresh = params.Oscillator(typical.dco)
    table = first.oscillator.fine_table(7, 15)
    table[:] = 0.0
    assert numpy.array_equal(first.oscillator.fine_table(7, 15), fresh.fine_table(7, 15))
    assert first.oscillator.frequency(7, 15, 300, 2.0) == fresh.frequency(7, 15, 300, 2.0)
    assert first.oscillator.frequency(7, 15, 300) != first.oscillator.frequency(7, 15, 300, 2.0)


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


def test_reset_tracking_writes_the_reset_steps_and_keeps_the_fast_gear(typical):
    bench = loop.Loop(typical, 31.25)
    reset = loop.Loop(typical, 31.25, reset_tracking=True)
    assert (reset.gears.fast_cycles, reset.gears.beta_fast, reset.gears.alpha_fast) == \
        (bench.gears.fast_cycles, bench.gears.beta_fast, bench.gears.alpha_fast)
    reset.step(4)
    regs = reset.logic.regs
    assert (regs.beta_track, regs.alpha_track) == (logic.Regs.BETA_TRACK_RESET, logic.Regs.ALPHA_TRACK_RESET)
    assert (regs.beta_track, regs.alpha_track) != (bench.gears.beta_track, bench.gears.alpha_track)


def test_dco_noise_level():
    # -110 dBc/Hz at 1 MHz at 3.125 GHz grows the time error by 0.101 ps a reference cycle
    rms = noise.dco_frequency_rms(-110.0, 1e6, 3.125e9, 100e6)
    assert rms * 1e-8 / 3.125e9 == pytest.approx(0.1012e-12, abs=0, rel=0.01)


RATE = 100e6


def stream(source, seed=5):
    return noise.source_stream(seed, "dtc", source, RATE)


def test_fold_keeps_a_white_variance():
    white = params.Source.flat(1e-12, 1e9)
    assert noise.folded_integral(white, RATE, 1.0, RATE / 2) == pytest.approx(1e-24, abs=0, rel=0.01)
    # 1 GHz is 20 halves of the reference rate, so the folded density is flat at 20 times the source's
    folded = noise.fold(white, RATE, [1e3, 1e6, 49e6])
    assert folded == pytest.approx(1e-24 / 1e9 * 20 * numpy.ones(3), abs=0, rel=0.01)


def test_fold_keeps_the_flicker_at_10_khz():
    # the corner read against the unfolded white density put the sampled flicker 1 GHz / 50 MHz too high
    white = params.Source.flat(1e-12, 1e9)
    both = params.Source.flat(1e-12, 1e9, corner_hz=1e6)
    flicker = (noise.fold(both, RATE, [1e4]) - noise.fold(white, RATE, [1e4]))[0]
    assert flicker == pytest.approx(both.density(1e4) - white.density(1e4), abs=0, rel=0.02)
    assert flicker == pytest.approx(1e-24 / 1e9 * 1e6 / 1e4, abs=0, rel=0.02)


def test_sequence_shows_the_flicker_as_sampled():
    source = params.Source.flat(1.0, 1e9, corner_hz=1e6)
    sequence = stream(source).take(0, 1 << 16)
    power = numpy.abs(numpy.fft.rfft(sequence)) ** 2
    frequencies = numpy.fft.rfftfreq(sequence.size, 1 / RATE)
    low = power[(frequencies > 50e3) & (frequencies < 150e3)].mean()
    high = power[frequencies > 20e6].mean()
    # white at 20 times the source's density, flicker at its own: 1 + 10 / 20 at 100 kHz
    assert low / high == pytest.approx(1.5, rel=0.1)


def test_band_rms_of_a_known_spectrum():
    source = params.Source.flat(1e-12, 1e9, corner_hz=2e6)
    known = numpy.sqrt(noise.folded_integral(source, RATE, jitter.LOW_HZ, jitter.HIGH_HZ))
    for seed in (1, 2):
        found = jitter.band_rms(stream(source, seed).take(5000, jitter.RECORD_CYCLES), RATE)
        assert found == pytest.approx(known, abs=0, rel=0.05)


def test_flicker_reaches_1_khz():
    # 21 ms, because a shorter record reads this band's 1/f 20% low once its trend is removed
    source = params.Source.flat(1e-12, 1e9, corner_hz=1e6)
    known = numpy.sqrt(noise.folded_integral(source, RATE, 1e3, 2e3))
    assert jitter.band_rms(stream(source, 1).take(0, 1 << 21), RATE, 1e3, 2e3) == pytest.approx(known, abs=0, rel=0.3)


def test_noise_does_not_depend_on_the_blocks(typical):
    whole = loop.Analog(typical, 31.25, noise.SOURCES, 7).noise(150000)
    analog = loop.Analog(typical, 31.25, noise.SOURCES, 7)
    parts = [analog.noise(count) for count in (1, 99, 70000, 9900, 70000)]
    for name in noise.SOURCES:
        joined = numpy.concatenate([part[name] for part in parts])
        assert numpy.array_equal(joined, whole[name]), name
        assert numpy.std(whole[name]) > 0, name


def test_noise_switched_off_and_on(typical):
    whole = loop.Analog(typical, 31.25, noise.SOURCES, 7).noise(3000)
    analog = loop.Analog(typical, 31.25, noise.SOURCES, 7)
    first = analog.noise(1000)
    analog.sources = ()
    quiet = analog.noise(1000)
    forked = copy.deepcopy(analog)
    analog.sources = noise.SOURCES
    forked.sources = ("dtc",)
    last, forked_last = analog.noise(1000), forked.noise(1000)
    assert not any(quiet[name].any() for name in noise.SOURCES)
    assert numpy.array_equal(first["dtc"], whole["dtc"][:1000])
    assert numpy.array_equal(last["dtc"], whole["dtc"][2000:])
    assert numpy.array_equal(forked_last["dtc"], whole["dtc"][2000:]) and not forked_last["reference"].any()


def test_dco_noise_as_sampled():
    rms = noise.dco_frequency_rms(-110.0, 1e6, 3.125e9, RATE)
    sequence = noise.dco_stream(2, rms, 0.0, RATE).take(0, 1 << 16)
    assert numpy.std(sequence) == pytest.approx(rms, abs=0, rel=0.02)
    flicker = noise.dco_stream(2, rms, 1e5, RATE).take(0, 1 << 16)
    known = numpy.sqrt(2 * rms ** 2 / RATE * (19.99e6 + 1e5 * numpy.log(2000)))
    assert jitter.band_rms(flicker, RATE) == pytest.approx(known, abs=0, rel=0.05)


GARBLED = [([1e3, 1e9], [1e-36]), ([1e3], [1e-36]), ([1e9, 1e3], [1e-36, 1e-36]), ([1e3, 1e3], [1e-36, 1e-36]),
           ([1e3, 1e9], [1e-36, -1e-36]), ([1e3, 1e9], [1e-36, 0.0]), ([1e3, float("inf")], [1e-36, 1e-36]),
           ([1e3, 1e9], [float("nan"), 1e-36]), ([0.0, 1e9], [1e-36, 1e-36])]


@pytest.mark.parametrize("frequencies, density", GARBLED)
def test_garbled_spectra_fail(frequencies, density):
    with pytest.raises(params.ParameterError):
        params.Source(frequencies, density)


def test_garbled_spectrum_in_a_set_fails(typical):
    data = json.loads(EXAMPLE.read_text())
    data["noise"]["dtc"] = {"frequencies_hz": [1e3, 1e9], "density_s2_hz": [1e-36, "loud"]}
    with pytest.raises(params.ParameterError):
        params.Parameters.from_dict(data)
    data["noise"]["dtc"] = {"rms_s": 3e-13, "corner_hz": 0.0}
    with pytest.raises(params.ParameterError):
        params.Parameters.from_dict(data)


def test_flat_source():
    source = params.Source.flat(3e-13, 100e9)
    assert source.rms_s == pytest.approx(3e-13, abs=0, rel=1e-9)
    assert source.density(1e6) == pytest.approx(9e-26 / (100e9 - 1e3), abs=0, rel=1e-9)
    assert source.density(200e9) == 0.0
    flicker = params.Source.flat(3e-13, 1e9, corner_hz=1e6)
    assert flicker.density(1e4) == pytest.approx(9e-26 / 1e9 * 101, abs=0, rel=0.01)
    assert flicker.density(100.0) == pytest.approx(9e-26 / 1e9 * 10001, abs=0, rel=0.02)
    assert params.Source.flat(0.0, 1e9).silent


def test_band_rms_known_answers():
    rate = 100e6
    index = numpy.arange(1 << 15)
    tone = 1e-12 * numpy.sin(2 * numpy.pi * 1e6 * index / rate)
    assert jitter.band_rms(tone, rate) == pytest.approx(1e-12 / numpy.sqrt(2), abs=0, rel=0.01)
    assert jitter.band_rms(1e-12 * numpy.sin(2 * numpy.pi * 30e6 * index / rate), rate) < 1e-15
    white = numpy.random.default_rng(2).normal(0.0, 1e-12, index.size)
    assert jitter.band_rms(white, rate) == pytest.approx(1e-12 * numpy.sqrt(2 * 19.99e6 / rate), abs=0, rel=0.05)
    with pytest.raises(ValueError):
        jitter.band_rms(white[:10], rate)


def test_output_share():
    # 100 GHz folds into 62.5 halves of 3.2 GHz, so the white level lies within 1% of a whole number of them
    source = params.Source.flat(1e-12, 100e9)
    assert jitter.output_share(source, 3.2e9) == pytest.approx(1e-12 * numpy.sqrt(2 * 19.99e6 / 3.2e9), abs=0, rel=0.01)
    assert jitter.output_share(params.Source(), 3.2e9) == 0.0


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


def loop_rj(parameters, sources, seed=1, settle=1024, record_cycles=8192):
    model = loop.Loop(parameters, 31.25, start_error_s=0.0, sources=sources, seed=seed)
    model.step(settle)
    record = model.step(record_cycles)
    ideal = record.edges_s[0] + numpy.arange(record.edges_s.size) / parameters.reference_hz
    return jitter.band_rms(record.edges_s - ideal, parameters.reference_hz), jitter.bandwidth(model, record)


@pytest.fixture(scope="module")
def doubled_dtc(typical):
    """rj and bandwidth of the quiet loop, of the DTC's noise alone, and of twice that noise alone."""
    louder = copy.deepcopy(typical)
    source = louder.noise.dtc
    louder.noise.dtc = params.Source(source.frequencies_hz, [4 * value for value in source.density_s2_hz])
    return loop_rj(typical, ()), loop_rj(typical, ("dtc",)), loop_rj(louder, ("dtc",))


@pytest.mark.xfail(strict=True, reason="the detector's gain falls as its input spread grows: doubling the DTC's "
                                       "noise at tt grows rj^2 by 1.62 times its share^2 and narrows the loop "
                                       "from 5.30 to 3.15 MHz")
def test_doubled_noise_adds_in_quadrature(doubled_dtc):
    (quiet, _), (alone, _), (louder, _) = doubled_dtc
    share = alone ** 2 - quiet ** 2
    assert louder ** 2 - alone ** 2 == pytest.approx(3 * share, abs=0, rel=0.25)


def test_doubled_noise_follows_the_bandwidth(doubled_dtc):
    # in-band noise of a reference-side source goes as its density times the loop bandwidth
    (quiet, _), (alone, bandwidth), (louder, narrower) = doubled_dtc
    share = alone ** 2 - quiet ** 2
    assert louder ** 2 - alone ** 2 == pytest.approx(share * (4 * narrower / bandwidth - 1), abs=0, rel=0.3)
