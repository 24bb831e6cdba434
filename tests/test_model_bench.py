import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dco  # noqa: E402
import model  # noqa: E402
import ngspice  # noqa: E402
from velspur import params  # noqa: E402


# temperature

def test_second_temperature_stays_in_range():
    assert model.second_temperature(27) == 77
    assert model.second_temperature(-40) == 10
    assert model.second_temperature(125) == 75


def test_slope_sign_and_units():
    # 3.125 GHz at 27 C, 2 MHz lower at 77 C
    assert model.temperature_slope(3.125e9, 3.123e9, 27, 77) == pytest.approx(-40e3)
    assert model.temperature_slope(3.123e9, 3.125e9, 77, 27) == pytest.approx(-40e3)
    assert model.temperature_slope(3.125e9, 3.127e9, 27, 77) == pytest.approx(40e3)


def test_slope_refuses_bad_input():
    with pytest.raises(ngspice.BenchError):
        model.temperature_slope(3.125e9, 3.123e9, 27, 27)
    with pytest.raises(ngspice.BenchError):
        model.temperature_slope(float("nan"), 3.123e9, 27, 77)
    with pytest.raises(ngspice.BenchError):
        model.temperature_slope("3.1 GHz", 3.123e9, 27, 77)


# dco

def test_dco_rows_keep_codes_and_hertz():
    rows = model.dco_rows([(0, 0, 512), (15, 31, 512)], [2.8e9, 3.5e9])
    assert rows == [[0, 0, 512, 2.8e9], [15, 31, 512, 3.5e9]]


def test_dco_rows_refuse_missing_or_garbled():
    with pytest.raises(ngspice.BenchError):
        model.dco_rows([(0, 0, 512), (15, 31, 512)], [2.8e9])
    with pytest.raises(ngspice.BenchError):
        model.dco_rows([(0, 0, 512), (15, 31, 512)], [2.8e9, -3.5e9])
    with pytest.raises(ngspice.BenchError):
        model.dco_rows([(0, 0, 512), (15, 31, 512)], [2.8e9, None])


def test_carry_rows_need_every_carry():
    steps = {(2 ** bit - 1, 2 ** bit): 30e3 for bit in range(10)}
    rows = model.carry_rows(steps)
    assert [row[:2] for row in rows] == [[0, 1], [1, 2], [3, 4], [7, 8], [15, 16], [31, 32], [63, 64], [127, 128],
                                         [255, 256], [511, 512]]
    assert all(row[2] == 30e3 for row in rows)
    del steps[(511, 512)]
    with pytest.raises(ngspice.BenchError):
        model.carry_rows(steps)


# dtc

def linear_dtc(codes, lsb=0.4e-12, offset=100e-12, extra=None):
    extra = extra or {}
    return [offset + code * lsb + sum(value for bit, value in extra.items() if code >> bit & 1) for code in codes]


def test_dtc_codes_cover_the_grid_and_the_steps():
    codes = model.dtc_codes()
    assert codes[0] == 0 and codes[-1] == 2047
    assert all(code in codes for code in range(0, 2047, 64))
    assert all(2 ** bit in codes for bit in range(11))
    assert all(1023 & ~(1 << bit) in codes for bit in range(10))
    assert len(codes) == len(set(codes)) < 60


def test_bit_weights_of_a_linear_dtc():
    codes = model.dtc_codes()
    weights = model.bit_weights(codes, linear_dtc(codes))
    assert weights == pytest.approx([0.4e-12 * 2 ** bit for bit in range(11)], rel=1e-9)


def test_bit_weights_find_a_heavy_bit():
    codes = model.dtc_codes()
    weights = model.bit_weights(codes, linear_dtc(codes, extra={5: 3e-12}))
    assert weights[5] == pytest.approx(0.4e-12 * 32 + 3e-12)
    assert weights[4] == pytest.approx(0.4e-12 * 16)


def test_bit_weights_refuse_missing_or_falling():
    codes = model.dtc_codes()
    delays = linear_dtc(codes)
    with pytest.raises(ngspice.BenchError):
        model.bit_weights(codes[:-5], delays[:-5])
    with pytest.raises(ngspice.BenchError):
        model.bit_weights(codes, delays[:-1])
    with pytest.raises(ngspice.BenchError):
        model.bit_weights(codes, linear_dtc(codes, extra={3: -10e-12}))
    garbled = list(delays)
    garbled[3] = float("nan")
    with pytest.raises(ngspice.BenchError):
        model.bit_weights(codes, garbled)


def test_measured_dtc_makes_the_model_delay():
    codes = model.dtc_codes()
    delays = linear_dtc(codes, extra={5: 3e-12})
    delay = params.Delay(params.Dtc(codes=codes, delays_s=delays, bit_weights_s=model.bit_weights(codes, delays)))
    assert delay(37) - delay(31) == pytest.approx(6 * 0.4e-12 + 3e-12, abs=1e-16)


# divider and detector

def test_divider_delays_average_each_ratio():
    found = {30: [80e-12, 82e-12], 31: [81e-12], 32: [83e-12, 85e-12, 84e-12]}
    assert model.divider_delays(found) == pytest.approx({30: 81e-12, 31: 81e-12, 32: 84e-12})


def test_divider_delays_need_every_ratio():
    with pytest.raises(ngspice.BenchError):
        model.divider_delays({30: [80e-12], 31: [81e-12]})
    with pytest.raises(ngspice.BenchError):
        model.divider_delays({30: [80e-12], 31: [], 32: [82e-12]})
    with pytest.raises(ngspice.BenchError):
        model.divider_delays({30: [80e-12], 31: ["x"], 32: [82e-12]})


# noise

NOISE = {"dco_l1mhz_dbc": -124.1, "dco_flicker_hz": 5.5e3}
SWEEP = [10 ** (3 + index / 10) for index in range(81)]
LEVELS = {"refbuf": 1.7e-38, "dtc": 1.4e-36, "detector": 2.1e-39, "divider": 5.6e-41, "outbuf": 2.4e-39}
SPECTRA = {name: (SWEEP, [level * (1 + 1e6 / frequency) for frequency in SWEEP]) for name, level in LEVELS.items()}


def test_noise_goes_to_the_right_sources():
    found = model.noise_parameters(NOISE, SPECTRA)
    for source, name in model.SOURCES.items():
        table = getattr(found, source)
        assert table.frequencies_hz == pytest.approx(SWEEP)
        assert table.density(1e9) == pytest.approx(LEVELS[name] * 1.001, abs=0, rel=1e-6)
        assert table.density(1e4) == pytest.approx(LEVELS[name] * 101, abs=0, rel=1e-6)
    assert found.dco_dbc_hz == -124.1 and found.dco_offset_hz == 1e6 and found.dco_corner_hz == 5.5e3


def test_noise_refuses_missing_or_garbled():
    for key in ("dco_l1mhz_dbc", "dco_flicker_hz"):
        partial = dict(NOISE)
        del partial[key]
        with pytest.raises(ngspice.BenchError):
            model.noise_parameters(partial, SPECTRA)
    for key, value in (("dco_flicker_hz", float("nan")), ("dco_l1mhz_dbc", 20.0), ("dco_flicker_hz", "fast")):
        with pytest.raises(ngspice.BenchError):
            model.noise_parameters(dict(NOISE, **{key: value}), SPECTRA)
    partial = dict(SPECTRA)
    del partial["divider"]
    with pytest.raises(ngspice.BenchError, match="divider"):
        model.noise_parameters(NOISE, partial)
    frequencies, density = SPECTRA["dtc"]
    garbled = [(frequencies, density[:-1]), (frequencies[::-1], density), (frequencies, [-value for value in density]),
               (frequencies, [float("nan")] + density[1:]), ([], []), (frequencies[:1], density[:1]), None]
    for spectrum in garbled:
        with pytest.raises(ngspice.BenchError, match="dtc"):
            model.noise_parameters(NOISE, dict(SPECTRA, dtc=spectrum))


# printed figures

VALUES = {"rj_ps": 1.8, "limit_cycle_ps": 0.2, "bandwidth_mhz": 2.7, "rj_reference_ps": 1.2, "rj_dco_ps": 0.15,
          "spur_dpd_dbc": -57.0, "spur_dpd_word": 31.75, "spur_dpd_unlocked": 0, "spur_fallback_dbc": 0.0,
          "spur_fallback_word": 31.01, "spur_fallback_unlocked": 1, "spur_fallback_locked_dbc": -44.8,
          "spur_fallback_locked_word": 31.5, "spur_dpd_floor_dbc": -66.0, "calibration_time_us": 40.96,
          "calibration_time_dpd_us": 20.48, "calibration_time_fallback_us": 40.96, "lock_time_us": 15.0,
          "lock_time_word": 30.99, "lock_time_fallback": 1, "lock_time_seed": 3, "lock_slow_starts": 2,
          "lock_starts": 288, "lane_slow_starts": 1, "lock_losses": 0, "lock_losses_word": 31.25, "lock_held_min_pct": 100.0,
          "lock_held_word": 31.25, "lock_held_cycles": 31000, "gain_error_pct": 0.3, "gain_error_word": 31.5,
          "gain_error_fallback": 0, "band_misses": 0, "band_distance": 1}


def test_printed_figures_keep_their_values():
    result = model.printed(VALUES)
    assert result["rj_ps"] == 1.8 and result["rj_reference_ps"] == 1.2 and result["rj_dco_ps"] == 0.15
    assert result["spur_dpd_dbc"] == -57.0 and result["spur_fallback_dbc"] == 0.0
    assert result["lock_time_us"] == 15.0 and result["lock_time_seed"] == 3 and result["lane_slow_starts"] == 1
    assert result["gain_error_pct"] == 0.3 and result["lock_losses"] == 0
    assert result["band_misses"] == 0 and result["band_distance"] == 1
    assert result["spur_dpd_floor_dbc"] == -66.0 and result["spur_fallback_locked_dbc"] == -44.8
    assert "spur_fallback_floor_dbc" not in result and "spur_dpd_locked_dbc" not in result


@pytest.mark.parametrize("key", ["lock_time_us", "lane_slow_starts", "band_misses"])
def test_printed_figures_need_the_lock_figures(key):
    partial = dict(VALUES)
    del partial[key]
    with pytest.raises(ngspice.BenchError):
        model.printed(partial)


def test_printed_figures_at_a_sample_are_the_spurs_alone():
    spurs = {key: value for key, value in VALUES.items() if key.startswith("spur_")}
    result = model.printed(spurs, sample=True)
    assert set(result) == set(model.SPUR_KEYS)
    assert result["spur_dpd_dbc"] == -57.0 and result["spur_fallback_dbc"] == 0.0
    assert result["spur_fallback_word"] == 31.01 and result["spur_fallback_unlocked"] == 1
    del spurs["spur_dpd_word"]
    with pytest.raises(ngspice.BenchError):
        model.printed(spurs, sample=True)


def test_printed_figures_refuse_garbled():
    with pytest.raises(ngspice.BenchError):
        model.printed(dict(VALUES, rj_ps=float("nan")))
    with pytest.raises(ngspice.BenchError):
        model.printed(dict(VALUES, gain_error_pct=float("inf")))
    partial = dict(VALUES)
    del partial["spur_fallback_dbc"]
    with pytest.raises(ngspice.BenchError):
        model.printed(partial)


def test_sample_prints_every_spur_figure():
    parameters = params.Parameters.load(ROOT / "tests" / "cases" / "model" / "tt.json")
    # 31.25 alone holds lock in its continuation and reads no tone at all, which no figure can print
    words = (31.25, 30.9)
    alone, sweeps, cpu = model.run_model(parameters, sample=True, cycles=2048, words=words)
    assert set(model.SPUR_KEYS) <= set(alone)
    assert set(model.printed(alone, sample=True)) == set(model.SPUR_KEYS)
    assert [point.word for point in sweeps["fallback"]] == pytest.approx(words, abs=1e-4)
    assert set(cpu) == {"sweep"}


# mismatch

class Header:
    def __init__(self, path):
        self.header = path


def test_mismatch_is_read_from_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert model.mismatch(Header(path))
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert not model.mismatch(Header(path))
    path.write_text("* tt\n.param MC_MM_SWITCH=10\n")
    assert not model.mismatch(Header(path))


class Run(Header):
    def __init__(self, path, seed):
        super().__init__(path)
        self.seed = seed


def test_a_sample_needs_both_the_seed_and_the_mismatch_models(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt sample 2\n.param MC_MM_SWITCH=1\n")
    assert model.sample_run(Run(path, "2"))
    with pytest.raises(ngspice.BenchError):
        model.sample_run(Run(path, ""))
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert not model.sample_run(Run(path, ""))
    with pytest.raises(ngspice.BenchError):
        model.sample_run(Run(path, "3"))


# detector search

def test_flip_brackets_the_offset():
    tests = [(-3e-12, False), (0.5e-12, False), (1.1e-12, True), (4e-12, True)]
    assert model.flip(tests) == pytest.approx((0.5e-12, 1.1e-12))
    assert model.flip(list(reversed(tests))) == pytest.approx((0.5e-12, 1.1e-12))


def test_flip_waits_for_both_sides():
    assert model.flip([(-3e-12, False), (-1e-12, False)]) is None
    assert model.flip([(3e-12, True)]) is None


def test_flip_refuses_a_swapped_sign():
    with pytest.raises(ngspice.BenchError):
        model.flip([(-3e-12, True), (3e-12, False)])


def test_pulse_window_takes_the_last_whole_pulse():
    times = [index * 10e-12 for index in range(1000)]
    edges = [2e-9, 5e-9, 9.5e-9]
    out = [1.8 if any(0 <= time - edge < 0.6e-9 for edge in edges) else 0.0 for time in times]
    outb = [1.8 - value for value in out]
    window = model.pulse_window(times, out, outb, edges)
    assert window[0][0] == pytest.approx(-model.DETECTOR_BEFORE, abs=10e-12)
    assert window[-1][0] == pytest.approx(model.DETECTOR_AFTER, abs=10e-12)
    assert all(high == (1.8 if 0 <= time < 0.6e-9 else 0.0) for time, high, _ in window)
    with pytest.raises(ngspice.BenchError):
        model.pulse_window(times, out, outb, [9.5e-9])


def test_divider_waves_name_the_stages_as_the_noise_bench_does(tmp_path):
    columns = 3 + len(model.DIVIDER_STAGES)
    rows = [" ".join(f"{index * 1e-12:g} {index + column}" for column in range(columns)) for index in range(4)]
    (tmp_path / "model_div.txt").write_text("\n".join(rows) + "\n")
    times, out, outb, stages = model.divider_waves(tmp_path)
    assert times == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert out == [0, 1, 2, 3] and outb == [1, 2, 3, 4]
    assert set(stages) == {"v(xdiv.os)", "v(xdiv.outn)"}
    assert stages["v(xdiv.os)"] == [3, 4, 5, 6] and stages["v(xdiv.outn)"] == [4, 5, 6, 7]


def test_divider_waves_without_the_stages_fail(tmp_path):
    (tmp_path / "model_div.txt").write_text("0 0.1 0 0.2 0 1e-3\n1e-12 0.2 1e-12 0.3 1e-12 1e-3\n")
    with pytest.raises(ngspice.BenchError):
        model.divider_waves(tmp_path)


def test_filled_bands_follow_the_capacitance_law():
    def hertz(coarse, medium):
        return (1 / (3.4e9 ** 2) + coarse * 1.3e-21 - medium * 2.1e-23) ** -0.5

    sweep = {(coarse, medium, dco.FINE_MID): hertz(coarse, medium) for coarse in model.SAMPLE_COARSE
             for medium in (0, dco.MEDIUM_TOP)}
    filled = model.filled_bands(sweep)
    assert len(filled) == 2 * (dco.COARSE_TOP + 1)
    for (coarse, medium, _), value in filled.items():
        assert value == pytest.approx(hertz(coarse, medium), abs=0, rel=1e-12)
    assert filled[(7, 0, dco.FINE_MID)] < filled[(6, 0, dco.FINE_MID)]


class TemperatureHeader(Header):
    temp = 27.0


def test_sample_carries_read_each_code_once_on_klu(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    asked = {}

    def tuning(corner, folder, points, temps=None, ends=None, klu=False, run=dco.POINT_RUN_S):
        asked.update(points=points, klu=klu, run=run)
        return {27.0: [3.1e9 + 1e3 * fine for _, _, fine in points]}
    monkeypatch.setattr(dco, "tuning", tuning)
    steps = model.carry_steps(TemperatureHeader(path), tmp_path, 8, 20, ends=((0.6, 2.8e9), (0.65, 3.5e9)))
    codes = [fine for _, _, fine in asked["points"]]
    assert len(codes) == len(set(codes)) == 19
    assert asked["klu"] and asked["run"] == dco.POINT_RUN_S
    assert steps[(0, 1)] == pytest.approx(1e3)
    assert steps[(511, 512)] == pytest.approx(1e3)
    assert sorted(steps) == sorted(dco.carries())


def test_corner_carries_run_paired_on_klu(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    asked = {}

    def fine_steps(corner, folder, coarse, medium, pairs=None, ends=None, klu=False, run=dco.CARRY_RUN_S):
        asked.update(klu=klu, run=run)
        return {pair: 26e3 for pair in dco.carries()}
    monkeypatch.setattr(dco, "fine_steps", fine_steps)
    model.carry_steps(TemperatureHeader(path), tmp_path, 8, 21, ends=((0.6, 2.8e9), (0.65, 3.5e9)))
    assert asked == {"klu": True, "run": model.CARRY_RUN_S}


def test_measure_hands_both_stage_runs_to_the_noise_bench(monkeypatch, tmp_path):
    class Stop(Exception):
        pass

    class Oscillator:
        carry_band = (7, 16)

    class Corner:
        pass

    handed = {}

    def noise_measure(corner, folder, codes, cpu, kicks, stage_runs):
        handed["runs"] = stage_runs
        raise Stop

    monkeypatch.setattr(model, "dco_part", lambda *_: Oscillator())
    monkeypatch.setattr(model.fine, "measure", lambda *_: {"lag_s": 1e-9, "level": None})
    monkeypatch.setattr(model, "dtc_part", lambda *_: None)
    monkeypatch.setattr(model, "divider_part", lambda *_: ({31: 0.0}, 15.1, "divider run", "divider stages"))
    monkeypatch.setattr(model, "release_part", lambda *_: (7e-10, 80e-12, [37, 131, 224, 318]))
    monkeypatch.setattr(model, "detector_part", lambda corner, folder, run: (0.0, f"detector stages of {run}"))
    monkeypatch.setattr(model.noise, "measure", noise_measure)
    with pytest.raises(Stop):
        model.measure(Corner(), tmp_path)
    assert handed["runs"] == ("divider stages", "detector stages of divider run")


def test_measure_puts_the_divider_high_time_in_the_parameters(monkeypatch, tmp_path):
    typical = params.Parameters.load(ROOT / "tests" / "cases" / "model" / "tt.json")

    class Corner:
        name, temp = "tt", 27.0

    monkeypatch.setattr(model, "dco_part", lambda *_: typical.dco)
    monkeypatch.setattr(model.fine, "measure", lambda *_: {"lag_s": 1e-9, "level": None})
    monkeypatch.setattr(model, "dtc_part", lambda *_: typical.dtc)
    monkeypatch.setattr(model, "divider_part", lambda *_: ({30: 0.0, 31: 0.0, 32: 0.0}, 2.2, "run", "stages"))
    monkeypatch.setattr(model, "release_part", lambda *_: (7e-10, 80e-12, [37, 131, 224, 318]))
    monkeypatch.setattr(model, "detector_part", lambda *_: (1e-12, "detector stages"))
    monkeypatch.setattr(model, "noise_part", lambda *_: (params.Noise(), {}))
    parameters, _, _ = model.measure(Corner(), tmp_path)
    assert parameters.divider_high_periods == 2.2
    monkeypatch.setattr(model, "divider_part", lambda *_: ({30: 0.0, 31: 0.0, 32: 0.0}, 0.0, "run", "stages"))
    with pytest.raises(ngspice.BenchError):
        model.measure(Corner(), tmp_path)


def test_measure_puts_the_divider_release_in_the_parameters(monkeypatch, tmp_path):
    typical = params.Parameters.load(ROOT / "tests" / "cases" / "model" / "tt.json")
    handed = {}

    class Corner:
        name, temp = "tt", 27.0

    def release_part(corner, folder, level, delay):
        handed.update(level=level, delay=delay)
        return 7.2e-10, 80e-12, [37, 131, 224, 318]

    monkeypatch.setattr(model, "dco_part", lambda *_: typical.dco)
    monkeypatch.setattr(model.fine, "measure", lambda *_: {"lag_s": 1e-9, "level": "tank level"})
    monkeypatch.setattr(model, "dtc_part", lambda *_: typical.dtc)
    monkeypatch.setattr(model, "divider_part", lambda *_: ({30: 1e-10, 31: 2e-10, 32: 3e-10}, 15.0, "run", "stages"))
    monkeypatch.setattr(model, "release_part", release_part)
    monkeypatch.setattr(model, "detector_part", lambda *_: (1e-12, "detector stages"))
    monkeypatch.setattr(model, "noise_part", lambda *_: (params.Noise(), {}))
    parameters, figures, cpu = model.measure(Corner(), tmp_path)
    assert parameters.divider_release_s == 7.2e-10
    assert handed == {"level": "tank level", "delay": 2e-10}
    assert figures["divider_release_span_ps"] == pytest.approx(80)
    assert [figures[f"divider_release_first_{number}"] for number in range(1, 5)] == [37, 131, 224, 318]
    assert "release" in cpu
    monkeypatch.setattr(model, "release_part", lambda *_: (-1e-10, 80e-12, [37, 131, 224, 318]))
    with pytest.raises(ngspice.BenchError):
        model.measure(Corner(), tmp_path)


# divider release

def release_edge(phase, start, arrival, delay, ratio=31):
    """First output edge of a divider that the model releases at start + arrival."""
    first = math.ceil(phase.periods(start + arrival))
    return phase.time(first + 3 + ratio) + delay, first


def test_release_schedule_steps_the_phase_a_quarter_period():
    from div import Phase
    phase = Phase(3.125e9)
    edges, releases, changes = model.release_schedule()
    assert releases == edges[1::3] and len(releases) == model.RELEASE_COUNT
    shares = sorted(phase.periods(release) % 1 for release in releases)
    steps = [later - earlier for earlier, later in zip(shares, shares[1:] + [shares[0] + 1])]
    assert steps == pytest.approx([0.25] * 4, abs=1e-6)

    # restart's level falls before each release edge and rises after it, clear of every clock edge
    assert len(changes) == 2 * len(releases) - 1
    assert changes == sorted(changes)
    for index, release in enumerate(releases):
        assert edges[3 * index] + 1e-9 < changes[2 * index] < release - 1e-9
        if index < len(releases) - 1:
            assert edges[3 * index + 2] + 1e-9 < changes[2 * index + 1] < edges[3 * index + 3] - 1e-9


def test_release_lines_clock_the_flop_from_ckdtc():
    edges, _, changes = model.release_schedule()
    lines = model.release_lines(1.8, edges, changes)
    assert "sky130_fd_sc_hd__dfstp_1" in lines
    flop = next(line for line in lines.splitlines() if line.startswith("xflop_restart")).split()
    assert flop[1:4] == ["ckdtc_logic", "restart_level", "vdd_logic"] and flop[-2] == "restart_drive"
    level = next(line for line in lines.splitlines() if line.startswith("vlevel"))
    assert level.split("pwl(")[1].split()[1] == "1.8"


def test_release_first_follows_the_model_rule():
    from div import Phase
    phase = Phase(3.125e9)
    delay = 0.75 / 3.125e9
    edge = phase.time(100) + delay
    assert model.release_first(phase, edge, delay) == 100 - 3 - 31
    assert model.release_first(phase, edge + 0.08 / 3.125e9, delay, ratio=30) == 100 - 3 - 30
    with pytest.raises(ngspice.BenchError, match="off the tank's crossings"):
        model.release_first(phase, edge + 0.2 / 3.125e9, delay)


def test_release_bounds_hold_the_arrivals_that_count_from_first():
    from div import Phase
    phase = Phase(2e9)
    low, high = model.release_bounds(phase, 10.25e-9, 22)
    assert low == pytest.approx(0.25e-9, abs=1e-18) and high == pytest.approx(0.75e-9, abs=1e-18)
    assert math.ceil(phase.periods(10.25e-9 + low + 1e-15)) == 22
    assert math.ceil(phase.periods(10.25e-9 + high - 1e-15)) == 22


def test_release_interval_intersects_or_fails():
    bounds = [(100e-12, 420e-12), (180e-12, 500e-12), (20e-12, 340e-12)]
    assert model.release_interval(bounds) == (180e-12, 340e-12)
    with pytest.raises(ngspice.BenchError, match="no common arrival"):
        model.release_interval(bounds + [(340e-12, 660e-12)])
    with pytest.raises(ngspice.BenchError, match="no common arrival"):
        model.release_interval([(100e-12, 200e-12), (300e-12, 400e-12)])


@pytest.mark.parametrize("arrival", [0.35e-9, 0.72e-9, 1.52e-9])
def test_four_releases_find_the_arrival_within_an_eighth_of_a_period(arrival):
    from div import Phase
    phase = Phase(3.125e9)
    period = 1 / 3.125e9
    delay = 0.31 * period
    _, starts, _ = model.release_schedule()
    bounds = []
    for start in starts:
        edge, first = release_edge(phase, start, arrival, delay)
        assert model.release_first(phase, edge, delay) == first
        bounds.append(model.release_bounds(phase, start, first))
    low, high = model.release_interval(bounds)
    assert low < arrival <= high
    assert high - low == pytest.approx(period / 4, rel=1e-6)
    assert abs((low + high) / 2 - arrival) <= period / 8 + 1e-15


def divider_outb(times, pulses, vdd=1.8):
    """outb of a divider whose out rises at each start and stays high for its width, with 20 ps edges."""
    values = []
    for time in times:
        level = 0.0
        for start, width in pulses:
            level = max(level, min(1.0, (time - start) / 20e-12, (start + width + 20e-12 - time) / 20e-12))
        values.append(vdd * (1 - level))
    return values


def test_high_periods_take_the_shortest_whole_pulse_of_the_divider_run():
    from div import Phase
    phase = Phase(3.125e9)
    period = 1 / 3.125e9
    times = [index * 5e-12 for index in range(5600)]
    pulses = [(5e-9, 15.5 * period), (15e-9, 15.1 * period), (25e-9, 15.1 * period)]
    edges = [start for start, _ in pulses]
    outb = divider_outb(times, pulses)
    # out falls where outb crosses half supply on its way up, 10 ps into its 20 ps edge
    expected = 15.1 + 10e-12 / period
    assert model.high_periods(phase, times, outb, edges, 1.8) == pytest.approx(expected, abs=1e-3)
    assert model.high_periods(phase, times, outb, edges[:1], 1.8) == pytest.approx(15.5 + 10e-12 / period,
                                                                                    abs=1e-3)

    # the last pulse runs past the run's end, so a run with no other holds no whole pulse
    with pytest.raises(ngspice.BenchError, match="no whole output pulse"):
        model.high_periods(phase, times, outb, edges[2:], 1.8)


def searched(monkeypatch, tmp_path, offset):
    """Offset found by the search against a detector that decides late past offset, with the runs it took."""
    runs = []

    def tests(corner, folder, name, window, differences, delay):
        runs.append(len(differences))
        return [(difference, difference > offset) for difference in differences], 176e-12

    rows = [" ".join(f"{index * 1e-12:g} {value}" for value in (0.0, 1.8 * (index > 5), 0.0, 1.0, 1.0))
            for index in range(10)]
    (tmp_path / "bbpd0.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(model, "detector_tests", tests)
    monkeypatch.setattr(model, "pulse_window", lambda *_: [])
    found, data_path = model.detector_part(None, tmp_path, ([], [], [], []))
    assert set(data_path[1]) == {"v(ckdiv)", *model.DETECTOR_STAGES}
    return found, runs


# the runs each search takes, the single buffer run included: a flip within the first window closes to 0.1 ps in
# three or four runs after it, and one outside first moves the window
@pytest.mark.parametrize("offset, count", [(0.9e-12, 4), (-0.45e-12, 5), (-7.3e-12, 5), (16e-12, 6), (-40e-12, 7)])
def test_offset_search_closes_on_the_flip(monkeypatch, tmp_path, offset, count):
    found, runs = searched(monkeypatch, tmp_path, offset)
    assert found == pytest.approx(offset, abs=model.DETECTOR_RESOLUTION / 2)
    assert runs[0] == 1
    assert len(runs) == count


def test_offset_search_fails_without_a_flip(monkeypatch, tmp_path):
    with pytest.raises(ngspice.BenchError):
        searched(monkeypatch, tmp_path, 1e-9)


# mismatch samples

class SampleCorner:
    """A sample as signoff gives it: the corner's name and process, a folder of its own."""
    def __init__(self, folder, name="tt"):
        self.folder, self.name, self.process, self.vdd = Path(folder), name, name, 1.8


def nominal_run(tmp_path, edges=(2e-9, 12e-9, 22e-9), release=7.2e-10):
    """A nominal run folder with the typical example's parameters and a divider run whose out rises at edges."""
    nominal = tmp_path / "tt"
    (nominal / "model" / "divider").mkdir(parents=True)
    parameters = params.Parameters.load(ROOT / "tests" / "cases" / "model" / "tt.json")
    parameters.divider_release_s = release
    parameters.save(nominal / model.NOMINAL_PARAMETERS)
    rows = []
    for index in range(3000):
        time = index * 1e-11
        high = any(edge <= time < edge + 5e-9 for edge in edges)
        out = 1.8 if high else 0.0
        values = [out, 1.8 - out, -1e-3, 0.9, 0.9]
        rows.append(" ".join(f"{time:.6e} {value:g}" for value in values))
    (nominal / "model" / "divider" / "model_div.txt").write_text("\n".join(rows) + "\n")
    return nominal


def test_a_sample_measures_its_dtc_and_detector_and_takes_the_rest_from_its_nominal_run(monkeypatch, tmp_path):
    nominal = nominal_run(tmp_path)
    delay = params.Parameters.load(ROOT / "tests" / "cases" / "model" / "tt.json").dtc
    delay.delays_s = [value * 1.01 for value in delay.delays_s]
    replayed = {}

    def detector_part(corner, folder, run):
        replayed["rising"] = run[3]
        return 1.5e-12, None

    monkeypatch.setattr(model, "dtc_part", lambda *_: delay)
    monkeypatch.setattr(model, "detector_part", detector_part)
    corner = SampleCorner(tmp_path / "tt_sample_1")
    parameters, figures, cpu = model.measure(corner, corner.folder / "model", sample=True)
    expected = params.Parameters.load(nominal / model.NOMINAL_PARAMETERS)
    assert parameters.corner == "tt"
    assert parameters.dtc.delays_s == delay.delays_s and parameters.detector_offset_s == 1.5e-12
    assert parameters.dco == expected.dco and parameters.noise == expected.noise
    assert parameters.divider_delay_s == expected.divider_delay_s
    assert parameters.divider_high_periods == expected.divider_high_periods
    assert parameters.divider_release_s == expected.divider_release_s == 7.2e-10
    assert replayed["rising"] == pytest.approx([2e-9, 12e-9, 22e-9], abs=2e-11)
    assert figures == {} and set(cpu) == {"dtc", "detector"}


def test_a_sample_needs_the_nominal_runs_divider_release(monkeypatch, tmp_path):
    nominal_run(tmp_path, release=None)
    monkeypatch.setattr(model, "dtc_part", lambda *_: None)
    monkeypatch.setattr(model, "detector_part", lambda *_: (1.5e-12, None))
    corner = SampleCorner(tmp_path / "tt_sample_1")
    with pytest.raises(ngspice.BenchError, match="no divider release"):
        model.measure(corner, corner.folder / "model", sample=True)


def test_a_sample_waits_for_its_nominal_run_and_stops_when_it_failed(monkeypatch, tmp_path):
    nominal = tmp_path / "tt" / "model"
    nominal.mkdir(parents=True)
    polls = []

    def sleep(seconds):
        polls.append(seconds)
        if len(polls) == 3:
            (nominal / "failed.txt").write_text("BenchError: the DCO did not start\n")

    monkeypatch.setattr(model.time, "sleep", sleep)
    with pytest.raises(ngspice.BenchError, match="the nominal run failed: BenchError: the DCO did not start"):
        model.nominal_parameters(SampleCorner(tmp_path / "tt_sample_2"))
    assert polls == [model.NOMINAL_POLL_S] * 3


def test_the_nominal_run_is_not_its_own_sample(tmp_path):
    assert model.nominal_folder(SampleCorner(tmp_path / "tt_sample_4")) == tmp_path / "tt"
    with pytest.raises(ngspice.BenchError, match="nominal run, not a sample"):
        model.nominal_folder(SampleCorner(tmp_path / "tt"))


def test_ckdtc_carries_the_clock_buffer_and_wire_of_velspur_top():
    top = (ROOT / "circuits" / "velspur_top.sp").read_text().splitlines()
    wanted = {}
    for line in top:
        words = line.split("$")[0].split()
        if words and words[0] in ("xbuf_ckdtc", "cw_ckdtc_logic"):
            wanted[words[0]] = (words[1], words[-1])
    assert wanted == {"xbuf_ckdtc": ("ckdtc", "sky130_fd_sc_hd__clkbuf_2"), "cw_ckdtc_logic": ("ckdtc_logic", "10f")}
    for deck in (model.dtc_output(100), model.release_lines(1.8, *model.release_schedule()[::2])):
        found = {line.split()[0]: (line.split()[1], line.split()[-1]) for line in deck.splitlines()
                 if line.split() and line.split()[0] in wanted}
        assert found == wanted
