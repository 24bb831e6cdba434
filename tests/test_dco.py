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


def test_toggle_phase_reads_the_lag_just_before_the_toggle():
    frequency, step_hz = 3.1e9, 30e3
    times, reference = tone(frequency)
    toggle = phase_step(3e-9, 5e-9, step_hz, 0.0, frequency)
    _, toggled = tone(frequency, extra=lambda time: toggle(time) + (2e-12 * frequency if time > 0.8e-9 else 0.0))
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


def read_by_trap(frequency, step):
    """The frequency that a trap run at a fixed step reads for an LC at frequency."""
    return 2 / step * math.atan(math.pi * frequency * step) / (2 * math.pi)


def test_trap_correction_undoes_a_fixed_step():
    read = read_by_trap(3.1e9, 5e-12)
    assert 3.1e9 - read == pytest.approx(3.1e9 * (2 * math.pi * 3.1e9 * 5e-12) ** 2 / 12, rel=0.01)
    assert dco.trap_corrected(read, [5e-12] * 400) == pytest.approx(3.1e9, rel=1e-10)
    assert dco.trap_corrected(read_by_trap(3.1e9, 1e-12), [1e-12] * 2000) == pytest.approx(3.1e9, rel=1e-10)


def test_trap_correction_weights_each_step():
    steps = [5e-12] * 200 + [1e-12] * 1000
    omega = 2 * math.pi * 3.3e9
    read = sum(2 * math.atan(omega * step / 2) for step in steps) / sum(steps) / (2 * math.pi)
    assert dco.trap_corrected(read, steps) == pytest.approx(3.3e9, rel=1e-10)
    assert dco.trap_corrected(read, [5e-12] * 200) > 3.3e9 > dco.trap_corrected(read, [1e-12] * 1000)


def test_trap_correction_refuses_missing_input():
    with pytest.raises(ngspice.BenchError):
        dco.trap_corrected(3.1e9, [])
    with pytest.raises(ngspice.BenchError):
        dco.trap_corrected(0.0, [5e-12])


def test_phase_slope_of_known_crossings():
    crossings = [1e-9 + index / 3.125e9 for index in range(8)]
    assert dco.phase_slope(crossings) == pytest.approx(3.125e9, rel=1e-9)
    with pytest.raises(ngspice.BenchError):
        dco.phase_slope(crossings[:3])
    with pytest.raises(ngspice.BenchError):
        dco.phase_slope(crossings[:3] + crossings[4:])


def test_settled_returns_the_frequency_before_trap():
    true_hz = 3.4e9
    times, values = sine(read_by_trap(true_hz, 5e-12), 0.7, step=5e-12, stop=4e-9)
    frequency, amplitude = dco.settled(times, values, 2e-9)
    assert frequency == pytest.approx(true_hz, abs=20e3)
    assert amplitude == pytest.approx(0.7, rel=0.01)
    low, _ = dco.settled(*sine(read_by_trap(2.9e9, 5e-12), 0.7, step=5e-12, stop=4e-9), 2e-9)
    assert low == pytest.approx(2.9e9, abs=20e3)


def test_settled_refuses_a_dead_growing_or_short_run():
    times, values = sine(3e9, 0.6, step=5e-12, stop=4e-9)
    with pytest.raises(ngspice.BenchError):
        dco.settled(times, [value / 10 for value in values], 2e-9)
    with pytest.raises(ngspice.BenchError):
        dco.settled(times, [value * time / times[-1] for time, value in zip(times, values)], 2e-9)
    with pytest.raises(ngspice.BenchError):
        dco.settled(times, values, 3.8e-9)


def test_share_runs_from_lowest_to_highest_code():
    assert dco.share((0, 0, 0)) == 0
    assert dco.share((dco.COARSE_TOP, dco.MEDIUM_TOP, dco.FINE_TOP)) == pytest.approx(1)
    assert dco.share((0, dco.MEDIUM_TOP, 0)) == pytest.approx(dco.share((2, 0, 0)), rel=0.1)
    assert dco.share((0, 0, dco.FINE_TOP)) == pytest.approx(dco.share((0, 12, 0)), rel=0.1)


def test_common_mode_follows_the_frequency():
    ends = ((0.609, 2.837e9), (0.653, 3.537e9))
    assert dco.common_mode(ends, (0, 0, 0)) == pytest.approx(0.609)
    assert dco.common_mode(ends, (dco.COARSE_TOP, dco.MEDIUM_TOP, dco.FINE_TOP)) == pytest.approx(0.653)
    falling = ((0.653, 2.837e9), (0.609, 3.537e9))
    middle = (6, 31, 512)
    assert dco.common_mode(ends, middle) == pytest.approx(0.6263, abs=1e-3)
    assert dco.common_mode(falling, middle) == pytest.approx(0.653 + 0.609 - 0.6263, abs=1e-3)
    with pytest.raises(ngspice.BenchError):
        dco.common_mode(((0.609, 3.5e9), (0.653, 2.8e9)), middle)


def test_common_groups_span_no_more_than_the_tolerance():
    levels = [0.600, 0.655, 0.605, 0.620, 0.652]
    groups = dco.common_groups(levels, tolerance=0.01)
    assert [sorted(members) for members, _ in groups] == [[0, 2], [3], [1, 4]]
    assert [middle for _, middle in groups] == pytest.approx([0.6025, 0.620, 0.6535])
    reversed_groups = dco.common_groups(list(reversed(levels)), tolerance=0.01)
    assert [middle for _, middle in reversed_groups] == pytest.approx([0.6025, 0.620, 0.6535])


def test_level_takes_whole_cycles():
    times, values = sine(3.1e9, 0.6, stop=4.1e-9)
    mean, swing = dco.level(times, [0.65 + value for value in values], start=2.05e-9)
    assert mean == pytest.approx(0.65, abs=1e-4)
    assert swing == pytest.approx(1.2, rel=1e-3)


def test_at_temperature_rewrites_only_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp -40\n.param vdd=1.8\n")
    corner = ngspice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})
    hot = dco.at_temperature(corner, tmp_path / "hot", 125)
    assert hot.temp == 125 and corner.temp == -40
    assert hot.header.read_text() == "* tt\n.temp 125\n.param vdd=1.8\n"
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(ngspice.BenchError):
        dco.at_temperature(corner, tmp_path / "hot", 125)


class FakeCorner:
    vdd = 1.8

    def includes(self, *circuits):
        return ""


def fake_run(folder, files, log):
    def run(deck, name, where):
        for number, text in files.items():
            (Path(folder) / f"{name}{number}.txt").write_text(text)
        return log
    return run


def test_bench_refuses_missing_or_garbled_output(tmp_path, monkeypatch):
    runs = [(((7, 15, 512),), 5e-12, 4e-9, 2e-9)]
    good = "supply0x0 = -4.8e-03\n"
    monkeypatch.setattr(ngspice, "run", fake_run(tmp_path, {}, good))
    with pytest.raises(ngspice.BenchError, match="missing"):
        dco._bench(FakeCorner(), tmp_path, "sweep", runs, 0.63)
    monkeypatch.setattr(ngspice, "run", fake_run(tmp_path, {0: "0 1 0 2\n1 x 1 3\n"}, good))
    with pytest.raises(ngspice.BenchError, match="not numbers"):
        dco._bench(FakeCorner(), tmp_path, "sweep", runs, 0.63)
    monkeypatch.setattr(ngspice, "run", fake_run(tmp_path, {0: "0 1 0 2\n1 1 1 3\n"}, "supply0x0 = failed\n"))
    with pytest.raises(ngspice.BenchError, match="failed"):
        dco._bench(FakeCorner(), tmp_path, "sweep", runs, 0.63)


def test_fine_steps_read_the_drift_between_two_dcos(tmp_path, monkeypatch):
    times, reference = tone(3.1e9, step=5e-12, stop=5.5e-9)
    _, higher = tone(3.1e9 + 40e3, step=5e-12, stop=5.5e-9)

    def bench(corner, folder, name, runs, common, moving=None, loaded=False, **options):
        return [{"times": times, "outputs": [(reference, None), (higher, None)], "power": [0, 0]},
                {"times": times, "outputs": [(higher, None), (reference, None)], "power": [0, 0]}]
    monkeypatch.setattr(dco, "_bench", bench)
    steps = dco.fine_steps(FakeCorner(), tmp_path, 7, 15, [(511, 512), (512, 513)], ((0.6, 2.8e9), (0.65, 3.5e9)))
    assert steps[(511, 512)] == pytest.approx(40e3, rel=0.03)
    assert steps[(512, 513)] == pytest.approx(-40e3, rel=0.03)


def test_carry_codes_keep_the_order_without_repeats():
    assert dco.carry_codes([(0, 1), (1, 2), (3, 4)]) == [0, 1, 2, 3, 4]
    assert dco.carry_codes(dco.carries())[-2:] == [511, 512]


def test_bench_asks_for_klu_only_when_told(tmp_path, monkeypatch):
    runs = [(((7, 15, 512),), 5e-12, 4e-9, 2e-9)]
    decks = []

    def run(deck, name, where):
        decks.append(deck)
        (Path(tmp_path) / f"{name}0.txt").write_text("0 1 0 2\n1 1 1 3\n")
        return "supply0x0 = -4.8e-03\n"
    monkeypatch.setattr(ngspice, "run", run)
    dco._bench(FakeCorner(), tmp_path, "sweep", runs, 0.63)
    dco._bench(FakeCorner(), tmp_path, "sweep", runs, 0.63, klu=True)
    assert ".option klu" not in decks[0]
    assert decks[1].count(".option klu") == 1
    assert decks[1].index(".option klu") < decks[1].index(".control")


def test_start_levels_give_each_point_its_group_s_middle():
    ends = ((0.60, 2.8e9), (0.70, 3.5e9))
    points = [(0, 0, 512), (0, 31, 512), (15, 0, 512), (15, 31, 512)]
    levels = dco.start_levels(ends, points)
    groups = dco.common_groups([dco.common_mode(ends, point) for point in points])
    for members, middle in groups:
        for index in members:
            assert levels[points[index]] == middle
    assert levels[(0, 0, 512)] < levels[(15, 31, 512)]
    assert len(set(levels.values())) == len(groups) > 1
