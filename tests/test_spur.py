import subprocess
import sys
from pathlib import Path

import numpy
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))

from velspur import spur  # noqa: E402

PERIOD = 10e-9
CARRIER = 3.125e9
COUNT = 4096
BIN = 1 / (COUNT * PERIOD)


def train(tones=(), count=COUNT, noise=0.0, seed=1, start=1e-6):
    index = numpy.arange(count)
    edges = start + index * PERIOD
    for amplitude, offset in tones:
        edges = edges + amplitude * numpy.sin(2 * numpy.pi * offset * index * PERIOD + 0.3)
    if noise:
        edges = edges + numpy.random.default_rng(seed).normal(0.0, noise, count)
    return edges


def write(path, edges):
    path.write_text("".join(f"{edge:.17g}\n" for edge in edges))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "velspur.spur", *map(str, arguments)], capture_output=True,
                          text=True, cwd=MODEL, timeout=60)


def test_level_of_a_known_tone():
    # 0.57 ps at 3.125 GHz is -45 dBc
    assert spur.level_dbc(0.57e-12, CARRIER) == pytest.approx(-45.0, abs=0.05)


@pytest.mark.parametrize("offset", [1.0e6, 1.2345e6, 7.77e6])
def test_planted_tone_level_and_offset(offset):
    found = spur.tones(train([(1e-12, offset)]), CARRIER)
    assert len(found) == 1
    assert abs(found[0].offset_hz - offset) <= BIN
    assert found[0].amplitude_s == pytest.approx(1e-12, rel=0.05)
    assert found[0].level_dbc == pytest.approx(spur.level_dbc(1e-12, CARRIER), abs=0.4)


def test_tone_in_noise():
    found = spur.tones(train([(0.5e-12, 2.5e6)], noise=0.3e-12), CARRIER)
    assert len(found) == 1
    assert abs(found[0].offset_hz - 2.5e6) <= BIN
    assert found[0].amplitude_s == pytest.approx(0.5e-12, rel=0.1)


def skirt(shape, count=4 * COUNT, seed=3, rms=2e-12):
    rng = numpy.random.default_rng(seed)
    offset = numpy.fft.rfftfreq(count, PERIOD)
    offset[0] = offset[1]
    spectrum = (rng.normal(size=offset.size) + 1j * rng.normal(size=offset.size)) * numpy.sqrt(shape(offset))
    error = numpy.fft.irfft(spectrum, count)
    return error / error.std() * rms


def random_walk(offset):
    return 1 + (5e6 / offset) ** 2


def flicker(offset):
    return (1 + 4.7e6 / offset) / (1 + (offset / 2.7e6) ** 2) + 0.01


def over_median_db(edges):
    error, _ = spur.time_error(edges)
    power = numpy.abs(numpy.fft.rfft(error * spur.window(error.size))) ** 2
    low = power[spur.LOBE_BINS + spur.MIN_SIDE_BINS + 1:spur.LOBE_BINS + spur.MIN_SIDE_BINS + 11]
    return 10 * numpy.log10(numpy.median(low) / numpy.median(power[1:]))


@pytest.mark.parametrize("shape", [random_walk, flicker])
def test_noise_skirt_is_no_tone(shape):
    edges = train(count=4 * COUNT) + skirt(shape)
    assert over_median_db(edges) > 20
    assert spur.tones(edges, CARRIER) == []


@pytest.mark.parametrize("offset", [0.6e6, 2.3456e6])
def test_tone_on_random_walk_skirt(offset):
    edges = train([(0.3e-12, offset)], count=4 * COUNT) + skirt(random_walk)
    found = spur.tones(edges, CARRIER)
    assert len(found) == 1
    assert abs(found[0].offset_hz - offset) <= BIN / 4
    assert found[0].level_dbc == pytest.approx(spur.level_dbc(0.3e-12, CARRIER), abs=1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_first_in_both_orders(order):
    pair = [(2e-12, 1.5e6), (0.4e-12, 6e6)]
    if order:
        pair = [(0.4e-12, 1.5e6), (2e-12, 6e6)]
    found = spur.tones(train(pair), CARRIER)
    assert len(found) == 2
    big = max(pair)
    assert abs(found[0].offset_hz - big[1]) <= BIN
    assert found[0].amplitude_s == pytest.approx(2e-12, rel=0.05)
    assert found[1].amplitude_s == pytest.approx(0.4e-12, rel=0.05)
    assert spur.worst(found, 3e6).offset_hz == pytest.approx(1.5e6, abs=BIN)


def test_time_error_sign():
    edges = train()
    edges[2000] += 1e-12
    error, period = spur.time_error(edges)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert error[2000] == pytest.approx(1e-12, rel=0.01)


def test_frequency_offset_is_no_tone():
    edges = train(count=COUNT) * (1 + 1e-5)
    assert spur.tones(edges, CARRIER) == []


@pytest.mark.parametrize("noise", [0.0, 0.5e-12])
def test_clean_train_has_no_tone(tmp_path, noise):
    assert spur.tones(train(noise=noise), CARRIER) == []
    done = run(write(tmp_path / "edges.txt", train(noise=noise)), "--carrier-hz", CARRIER)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""


def test_command_prints_worst_first(tmp_path):
    path = write(tmp_path / "edges.txt", train([(0.4e-12, 1.5e6), (2e-12, 6e6)]))
    done = run(path, "--carrier-hz", CARRIER)
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines()]
    assert len(rows) == 2
    assert float(rows[0][0]) == pytest.approx(6e6, abs=BIN)
    assert float(rows[0][1]) == pytest.approx(spur.level_dbc(2e-12, CARRIER), abs=0.4)
    assert float(rows[1][1]) < float(rows[0][1])


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none.txt", "--carrier-hz", CARRIER)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert done.stdout == ""


def test_short_file_fails(tmp_path):
    done = run(write(tmp_path / "edges.txt", train(count=spur.MIN_EDGES - 1)), "--carrier-hz", CARRIER)
    assert done.returncode != 0
    assert f"at least {spur.MIN_EDGES}" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("bad", ["1.0e-8x", "nan", "ten"])
def test_garbled_file_fails(tmp_path, bad):
    lines = [f"{edge:.17g}" for edge in train()]
    lines[100] = bad
    path = tmp_path / "edges.txt"
    path.write_text("\n".join(lines) + "\n")
    done = run(path, "--carrier-hz", CARRIER)
    assert done.returncode != 0
    assert ":101:" in done.stderr
    assert done.stdout == ""


def test_falling_times_fail():
    edges = train()
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(spur.SpurError, match="rise"):
        spur.tones(edges, CARRIER)


def test_candidates_keep_a_tone_and_drop_bins_under_the_margin():
    power = numpy.ones(200)
    power[100] = 1e3
    power[150] = 50.0
    found = spur.candidates(power, 1e-3, 100.0)
    assert 100 in found and 150 not in found

    # a bin that is not the first maximum of its lobe, and bins without two full sides, stay as they are
    power[102] = 1e3
    found = spur.candidates(power, 1e-3, 100.0)
    assert 100 in found and 102 not in found
    ends = list(range(spur.LOBE_BINS + spur.MIN_SIDE_BINS + 1, 1 + spur.LOBE_BINS + spur.SIDE_BINS))
    assert found[:len(ends)] == ends and found[-1] == power.size - 2


@pytest.mark.parametrize("edges", [train([(0.5e-12, 2.5e6), (0.05e-12, 11e6)], noise=0.3e-12),
                                   train(count=4 * COUNT) + skirt(flicker)])
def test_tones_from_candidates_equal_every_bin_tested(monkeypatch, edges):
    found = spur.tones(edges, CARRIER, 6.0)
    monkeypatch.setattr(spur, "candidates", lambda power, floor, margin: range(spur.LOBE_BINS + spur.MIN_SIDE_BINS + 1,
                                                                                power.size - 1))
    assert found and spur.tones(edges, CARRIER, 6.0) == found
