import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402
import noise  # noqa: E402

FREQUENCY = 3.125e9
PERIOD = 1 / FREQUENCY
CHARGE = 25e-15
Q_MAX = 2.5e-12


def isf_shape(phase, mean=0.12, amplitude=0.6):
    return mean + amplitude * math.sin(phase + 0.4)


def kicked_runs(shape, kicks=24, spacing_periods=6, step=0.5e-12):
    """A still sine and a copy whose phase jumps by shape(phase) * CHARGE / Q_MAX at each kick."""
    spacing = (spacing_periods + 1 / kicks) * PERIOD
    times_of_kicks = [2e-9 + index * spacing for index in range(kicks)]
    jumps = [shape(2 * math.pi * (time / PERIOD % 1)) * CHARGE / Q_MAX for time in times_of_kicks]
    stop = times_of_kicks[-1] + (spacing_periods + 1) * PERIOD
    times = [index * step for index in range(int(stop / step) + 1)]
    still, kicked = [], []
    for time in times:
        phase = 2 * math.pi * FREQUENCY * time
        shift = sum(jump for kick, jump in zip(times_of_kicks, jumps) if kick <= time)
        still.append(math.sin(phase))
        kicked.append(math.sin(phase + shift))
    return times, still, kicked, times_of_kicks, spacing


def test_isf_recovers_a_known_function():
    times, still, kicked, kicks, spacing = kicked_runs(isf_shape)
    found, period = noise.isf(times, still, kicked, kicks, CHARGE, spacing)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    for phase, gain in found:
        assert gain * Q_MAX == pytest.approx(isf_shape(phase), abs=0.01)
    values = [gain * Q_MAX for _, gain in found]
    mean = sum(values) / len(values)
    rms = math.sqrt(sum(value ** 2 for value in values) / len(values))
    assert mean == pytest.approx(0.12, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.12 ** 2 + 0.6 ** 2 / 2), rel=0.03)


def test_isf_sign_follows_the_phase_advance():
    times, still, kicked, kicks, spacing = kicked_runs(lambda phase: -0.5)
    found, _ = noise.isf(times, still, kicked, kicks, CHARGE, spacing)
    assert all(gain * Q_MAX == pytest.approx(-0.5, abs=0.01) for _, gain in found)


def test_isf_refuses_runs_that_do_not_match():
    times, still, kicked, kicks, spacing = kicked_runs(isf_shape, kicks=4)
    with pytest.raises(ngspice.BenchError):
        noise.isf(times, still, [0.0] * len(times), kicks, CHARGE, spacing)
    with pytest.raises(ngspice.BenchError):
        noise.isf(times, still, [math.cos(2 * math.pi * FREQUENCY * time) for time in times], kicks, CHARGE, spacing)


def test_jitter_is_noise_over_slew():
    assert noise.jitter(1e-6, 1e9) == pytest.approx(1e-12)
    assert noise.jitter(4e-6, -2e9) == pytest.approx(1e-12)
    with pytest.raises(ngspice.BenchError):
        noise.jitter(1e-6, 0.0)
    with pytest.raises(ngspice.BenchError):
        noise.jitter(float("nan"), 1e9)


SWEEP = [10 ** (3 + index / 10) for index in range(81)]


def flat_part(sigma, corner, slew=1e10):
    """A part whose white noise spreads evenly to 100 GHz with sigma an edge at the given slew."""
    white = [(sigma * slew) ** 2 / (SWEEP[-1] - SWEEP[0])] * len(SWEEP)
    flicker = [value * corner / frequency for value, frequency in zip(white, SWEEP)]
    return noise.delay_part(SWEEP, white, flicker, noise.jitter(1.0, slew) ** 2)


def test_delay_part_turns_volts_into_seconds():
    part = flat_part(3e-13, 1e6, slew=-2e9)
    assert part.jitter_s == pytest.approx(3e-13, abs=0, rel=0.01)
    assert part.corner_hz == pytest.approx(1e6, rel=1e-6)
    frequencies, density = part.spectrum()
    assert frequencies == SWEEP
    assert density[-1] == pytest.approx(9e-26 / 1e11 * (1 + 1e-5), abs=0, rel=0.01)
    # white spread to 100 GHz sits 2000 times lower sampled at 100 MHz, so the corner falls by as much
    assert part.sampled_corner() == pytest.approx(1e6 / 2000, rel=0.01)


def test_combine_adds_variances_densities_and_weights_corners():
    first, second = flat_part(3e-13, 1e6), flat_part(4e-13, 2e6)
    block = noise.combine([first, second])
    assert block.jitter_s == pytest.approx(5e-13, abs=0, rel=0.01)
    assert block.jitter_s ** 2 == pytest.approx(first.jitter_s ** 2 + second.jitter_s ** 2, abs=0, rel=1e-9)
    assert block.corner_hz == pytest.approx((9 * 1e6 + 16 * 2e6) / 25)
    assert block.spectrum()[1][0] == pytest.approx(first.spectrum()[1][0] + second.spectrum()[1][0], abs=0, rel=1e-9)
    swapped = noise.combine([second, first])
    assert (swapped.jitter_s, swapped.corner_hz) == pytest.approx((block.jitter_s, block.corner_hz), abs=0, rel=1e-9)


def test_combine_refuses_parts_on_other_sweeps():
    other = noise.delay_part(SWEEP[:-1], [1e-12] * 80, [0.0] * 80, 1e-20)
    with pytest.raises(ngspice.BenchError):
        noise.combine([flat_part(3e-13, 1e6), other])


def test_spectrum_refuses_a_density_that_is_not_positive():
    part = flat_part(3e-13, 0.0)
    part.white[5] = 0.0
    with pytest.raises(ngspice.BenchError):
        part.spectrum()
    with pytest.raises(ngspice.BenchError):
        noise.delay_part(SWEEP, part.white, part.flicker, float("nan"))


def test_window_integral_of_white_noise():
    frequencies = [10 ** (3 + index / 20) for index in range(20 * 9 + 1)]
    density = [4e-22] * len(frequencies)
    duration = 0.5e-9
    assert noise.integrate(frequencies, density, noise.window(duration)) == pytest.approx(4e-22 * duration / 2, rel=0.03)


def test_integral_of_a_single_pole():
    frequencies = [10 ** (2 + index / 20) for index in range(20 * 12 + 1)]
    pole = 1e6
    density = [1e-16 / (1 + (frequency / pole) ** 2) for frequency in frequencies]
    assert noise.integrate(frequencies, density) == pytest.approx(1e-16 * math.pi / 2 * pole, rel=0.01)


def test_hajimiri_hand_case():
    # Gamma_rms 0.5, q_max 1 pC, 1e-23 A^2/Hz at 1 MHz: 0.25e24 * 1e-23 / (2 (2 pi 1e6)^2) = 3.166e-14
    assert noise.hajimiri((0.5 / 1e-12) ** 2, 1e-23, 1e6) == pytest.approx(-134.99, abs=0.01)
    assert noise.hajimiri((0.5 / 1e-12) ** 2, 1e-23, 2e6) == pytest.approx(-134.99 - 6.02, abs=0.01)


def test_upconversion_corner():
    values = [0.1 + math.sin(2 * math.pi * index / 64) for index in range(64)]
    assert noise.upconversion_corner(1e6, values) == pytest.approx(1e6 * 0.01 / 0.51, rel=1e-6)


def test_corner_frequency_of_a_known_spectrum():
    frequencies = [10 ** (3 + index / 10) for index in range(41)]
    white = [2e-16] * len(frequencies)
    flicker = [2e-16 * 3e5 / frequency for frequency in frequencies]
    assert noise.corner_frequency(frequencies, white, flicker) == pytest.approx(3e5, rel=1e-6)


def test_crossing_slopes():
    times = [index * 1e-12 for index in range(200)]
    rising = [-1 + 1e10 * time for time in times]
    falling = [1 - 2e10 * time for time in times]
    moment, slope = noise.crossing(times, rising, 0.0)
    assert moment == pytest.approx(100e-12) and slope == pytest.approx(1e10)
    moment, slope = noise.last_crossing(times, falling, 0.0, 150e-12)
    assert moment == pytest.approx(50e-12) and slope == pytest.approx(-2e10)
    with pytest.raises(ngspice.BenchError):
        noise.crossing(times, rising, 0.0, rising=False)


def test_last_crossing_between_samples_that_straddle_the_limit():
    # samples 20 ps apart, the crossing at 100 ps and the limit 1 ps after it
    times = [index * 20e-12 for index in range(10)]
    rising = [-1 + 1e10 * time for time in times]
    moment, slope = noise.last_crossing(times, rising, 0.0, 101e-12)
    assert moment == pytest.approx(100e-12) and slope == pytest.approx(1e10)
    with pytest.raises(ngspice.BenchError):
        noise.last_crossing(times, rising, 0.0, 99e-12)


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "onoise.m.x1.xn1.msky130_fd_pr__nfet_01v8",
         "onoise.m.x1.xn1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.x1.xn1.msky130_fd_pr__nfet_01v8.id",
         "onoise_r1", "onoise_r1_thermal"]


def spectrum_rows(total=None):
    rows = []
    for frequency in (1e4, 1e5, 1e6):
        flicker, channel, resistor = 3e-8 * math.sqrt(1e4 / frequency), 4e-8, 1e-8
        device = math.hypot(flicker, channel)
        output = math.sqrt(device ** 2 + resistor ** 2) if total is None else total
        rows.append([frequency, output, device, flicker, channel, resistor, resistor])
    return rows


def test_split_picks_generators(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(raw_text(NAMES, spectrum_rows()))
    spectra = noise.read_raw(path)
    assert sorted(noise.leaves(spectra)) == sorted(NAMES[3:5] + NAMES[6:])
    frequencies, white, flicker = noise.split(spectra, ["x1.xn1"])
    assert white[0] == pytest.approx(16e-16, rel=1e-6)
    assert flicker[0] == pytest.approx(9e-16, rel=1e-6)
    _, white, _ = noise.split(spectra)
    assert white[0] == pytest.approx(17e-16, rel=1e-6)
    assert noise.corner_frequency(*noise.split(spectra, ["x1.xn1"])) == pytest.approx(1e4 * 9 / 16, rel=1e-6)
    with pytest.raises(ngspice.BenchError):
        noise.split(spectra, ["x1.xn10"])


def test_split_refuses_generators_that_do_not_add_up(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(raw_text(NAMES, spectrum_rows(total=1e-6)))
    with pytest.raises(ngspice.BenchError):
        noise.split(noise.read_raw(path))


def test_read_raw_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ngspice.BenchError):
        noise.read_raw(tmp_path / "missing.raw")
    text = raw_text(NAMES, spectrum_rows())
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ngspice.BenchError):
        noise.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("e-08", "e-0x", 1))
    with pytest.raises(ngspice.BenchError):
        noise.read_raw(garbled)
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(ngspice.BenchError):
        noise.read_raw(empty)


def test_a_nan_generator_is_named(tmp_path):
    rows = spectrum_rows()
    rows[1][4] = float("nan")
    path = tmp_path / "nan.raw"
    path.write_text(raw_text(NAMES, rows).replace("nan", "-nan"))
    with pytest.raises(ngspice.BenchError, match=r"onoise\.m\.x1\.xn1\.msky130_fd_pr__nfet_01v8\.id"):
        noise.read_raw(path)


class Supply:
    vdd = 1.8


def stage_spectra(paths, sigma, slew):
    """A noise plot whose one generator, under the first path, gives sigma an edge at the given slew."""
    density = (sigma * slew) ** 2 / (SWEEP[-1] - SWEEP[0])
    return {"frequency": SWEEP, "onoise_spectrum": [density ** 0.5] * len(SWEEP),
            "inoise_spectrum": [density ** 0.5] * len(SWEEP), f"onoise_{paths[0]}": [density ** 0.5] * len(SWEEP)}


def ramps(nodes, slope, start, vdd=1.8):
    """Every node a rising ramp through mid-supply at start."""
    times = [start + (index - 200) * 1e-12 for index in range(401)]
    ramp = [vdd / 2 + slope * (time - start) for time in times]
    return times, {node: ramp for node in nodes}


def stubbed_blocks(monkeypatch, divider_slope, outbuf_slope, sigma=1e-13):
    stages = {**noise.DIVIDER_STAGES, **noise.DETECTOR_STAGES, **noise.CLOCK_STAGES, **noise.OUTBUF_STAGES}
    slews = {tag: outbuf_slope if tag in noise.OUTBUF_STAGES else divider_slope for tag in stages}
    spectra = {tag: stage_spectra(paths, sigma, slews[tag]) for tag, (_, paths) in stages.items()}
    monkeypatch.setattr(noise, "divider_noise", lambda *_: {tag: spectra[tag] for tag in noise.DIVIDER_STAGES})
    monkeypatch.setattr(noise, "detector_noise", lambda *_: {
        tag: spectra[tag] for tag in {**noise.DETECTOR_STAGES, **noise.CLOCK_STAGES}})
    monkeypatch.setattr(noise, "outbuf_noise", lambda *_: ({tag: spectra[tag] for tag in noise.OUTBUF_STAGES}, []))
    monkeypatch.setattr(noise, "pair_noise", lambda *_: stage_spectra(["xbbpd.xn0"], sigma, divider_slope))

    def no_divider_transient(*_):
        raise AssertionError("the bench ran its own divider transient")

    monkeypatch.setattr(noise, "divider_transient", no_divider_transient)
    out_times, out_waves = ramps(["v(ck_out)", "v(xoutbuf.firstp)", "v(xoutbuf.secondp)", "v(xoutbuf.third)"],
                                 outbuf_slope, noise.OUTBUF_SETTLE + 0.5 / noise.LOCK_HZ + 50e-12)
    for node in ("v(xoutbuf.firstn)", "v(xoutbuf.secondn)", "v(xoutbuf.thirdn)"):
        out_waves[node] = [Supply.vdd / 2] * len(out_times)
    monkeypatch.setattr(noise, "outbuf_transient", lambda *_: (out_times, out_waves))
    divider_run = (*ramps(["v(ckdiv)", "v(xdiv.os)", "v(xdiv.outn)"], divider_slope, 2e-9), 1e-9)
    detector_run = (*ramps(["v(ckdiv)", "v(xbbpd.dbn)", "v(xbbpd.rd)"], divider_slope, 3e-9), 2e-9)
    clock_slews = {tag: divider_slope for tag in noise.CLOCK_STAGES}
    blocks = noise.divider_detector_outbuf(Supply(), "unused", 60e-12, clock_slews, (divider_run, detector_run))
    return blocks, divider_run, detector_run


def test_divider_and_outbuf_slews_come_from_their_own_runs(monkeypatch):
    (divider, _, outbuf, _), _, _ = stubbed_blocks(monkeypatch, 1e10, 3e10)
    assert divider.jitter_s == pytest.approx(3 ** 0.5 * 1e-13, rel=0.01)
    assert outbuf.jitter_s == pytest.approx(2e-13, rel=0.01)
    (divider, _, outbuf, _), _, _ = stubbed_blocks(monkeypatch, 3e10, 1e10)
    assert divider.jitter_s == pytest.approx(3 ** 0.5 * 1e-13, rel=0.01)
    assert outbuf.jitter_s == pytest.approx(2e-13, rel=0.01)


@pytest.mark.parametrize("run, node", [(0, "v(xdiv.outn)"), (1, "v(xbbpd.rd)"), (1, "v(ckdiv)")])
def test_a_stage_run_without_a_stage_fails(monkeypatch, run, node):
    _, *runs = stubbed_blocks(monkeypatch, 1e10, 3e10)
    del runs[run][1][node]
    with pytest.raises(ngspice.BenchError):
        noise.divider_detector_outbuf(Supply(), "unused", 60e-12, {tag: 1e10 for tag in noise.CLOCK_STAGES}, runs)


def test_a_stage_run_without_an_edge_after_its_start_fails(monkeypatch):
    _, divider_run, detector_run = stubbed_blocks(monkeypatch, 1e10, 3e10)
    late = (*detector_run[:2], 3.5e-9)
    with pytest.raises(ngspice.BenchError):
        noise.divider_detector_outbuf(Supply(), "unused", 60e-12, {tag: 1e10 for tag in noise.CLOCK_STAGES},
                                      (divider_run, late))


@pytest.mark.parametrize("crossing", [201e-12, 205e-12, 209e-12])
def test_fitted_slope_of_an_edge_on_a_coarse_step(crossing):
    times = [index * 10e-12 for index in range(40)]
    edge = [0.9 + 0.9 * math.tanh((time - crossing) / 30e-12) for time in times]
    when, _ = noise.last_crossing(times, edge, 0.9, 400e-12)
    assert when == pytest.approx(crossing, abs=0.5e-12)
    assert noise.fitted_slope(times, edge, when) == pytest.approx(0.9 / 30e-12, rel=0.005)
    falling = [1.8 - value for value in edge]
    assert noise.fitted_slope(times, falling, when) == pytest.approx(-0.9 / 30e-12, rel=0.005)
    with pytest.raises(ngspice.BenchError):
        noise.fitted_slope(times[:3], edge[:3], when)


def bias_search_deck(gain):
    """A resistor fed by the fixture, read through a tanh of the given steepness; the condition v(out)=0 holds
    at 0.3 mA."""
    lines = ["* bias search", "ifix 0 a dc 0", "ra a 0 1k", f"bout out 0 v = tanh({gain:g} * (v(a) - 0.3))",
             "rout out 0 1k", "vin in 0 dc 0 ac 1", "rin in a 1meg"]
    return "\n".join(lines + noise.control(noise.noise_point("knee", "v(out)", "vin", "ifix", (-1e-3, 2e-3),
                                                                 "v(out)=0")))


@pytest.mark.parametrize("gain", [1, 30, 1000])
def test_bias_search_finds_a_known_crossing(tmp_path, gain):
    log = ngspice.run(bias_search_deck(gain), "search", tmp_path)
    found = ngspice.measures(log, "knee_bias")["knee_bias"]
    assert abs(found - 0.3e-3) < 3e-3 / 2 ** noise.BISECTIONS
    assert (tmp_path / "knee.raw").is_file()


def test_bias_search_without_a_crossing_fails(tmp_path):
    deck = "\n".join(["* bias search", "ifix 0 a dc 0", "ra a 0 1k", "bout out 0 v = tanh(30 * (v(a) + 5))",
                      "rout out 0 1k", "vin in 0 dc 0 ac 1", "rin in a 1meg"]
                     + noise.control(noise.noise_point("knee", "v(out)", "vin", "ifix", (-1e-3, 2e-3), "v(out)=0")))
    log = ngspice.run(deck, "search", tmp_path)
    with pytest.raises(ngspice.BenchError, match="failed"):
        ngspice.measures(log, "knee_bias")


def test_nodesets_give_every_node_its_operating_point(tmp_path):
    lines = ["* divider of 3 V", "vs top 0 3", "r1 top middle 2k", "r2 middle 0 1k"]
    found = noise.nodesets(lines, "op", tmp_path)
    assert sorted(found) == [".nodeset v(middle)=1", ".nodeset v(top)=3"]
