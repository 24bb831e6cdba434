import math

import pytest

import div
import ngspice


def edges_for(phase, ratios, start=40):
    edges = [phase.time(start)]
    for ratio in ratios:
        start += ratio
        edges.append(phase.time(start))
    return edges


def test_output_loads_are_those_of_the_top_level():
    top = (ngspice.ROOT / "circuits" / "velspur_top.sp").read_text()
    loads = div.output_loads("ckdiv", "ckdivb", "vdd_dig").splitlines()
    placed = [line.split("$")[0].split() for line in top.splitlines()
              if line.split()[0:1] and line.split()[0] not in ("xdiv", "xbbpd")
              and line.split()[1:2] in (["ckdiv"], ["ckdivb"], ["ckdiv_logic"], ["ckdivb_load"])]
    assert len(loads) == len(placed) == 6
    assert sorted(loads) == sorted(" ".join(words).replace("vss", "0") for words in placed)
    assert "xbuf_ckdiv ckdiv 0 0 vdd_dig vdd_dig ckdiv_logic sky130_fd_sc_hd__clkbuf_2" in loads


def test_fixed_phase_counts_periods():
    phase = div.Phase(3.125e9)
    assert phase.periods(32e-9) == pytest.approx(100)
    assert phase.time(100) == pytest.approx(32e-9, rel=1e-9)


def test_chirp_sweeps_upward_from_low_to_high():
    phase = div.Phase(3.0e9, 4.6e9, 150e-9)
    assert phase.frequency(0) == pytest.approx(3.0e9)
    assert phase.frequency(150e-9) == pytest.approx(4.6e9)
    step = 1e-12
    slope = (phase.periods(80e-9 + step) - phase.periods(80e-9 - step)) / (2 * step)
    assert slope == pytest.approx(phase.frequency(80e-9), rel=1e-6)


def test_right_counts_give_no_miscount():
    phase = div.Phase(3.125e9)
    ratios = [31, 32, 30, 31]
    edges = edges_for(phase, ratios)
    changes = [(a + b) / 2 for a, b in zip(edges, edges[1:])][:-1]
    checked, wrong = div.count(phase, ratios, changes, edges, edges)
    assert checked == 8
    assert wrong == []


def test_a_late_edge_makes_two_cycles_wrong():
    phase = div.Phase(3.125e9)
    ratios = [31, 32, 30, 31]
    edges = edges_for(phase, ratios)
    changes = [(a + b) / 2 for a, b in zip(edges, edges[1:])][:-1]
    late = list(edges)
    late[2] = phase.time(phase.periods(late[2]) + 1)
    _, wrong = div.count(phase, ratios, changes, late, edges)
    assert wrong == [edges[1], late[2]]


def test_a_swapped_ratio_is_caught():
    phase = div.Phase(3.125e9)
    edges = edges_for(phase, [31, 32])
    changes = [(edges[0] + edges[1]) / 2]
    _, wrong = div.count(phase, [32, 31], changes, edges, edges)
    assert len(wrong) == 4


def test_off_grid_edge_is_a_miscount():
    phase = div.Phase(3.125e9)
    edges = edges_for(phase, [31])
    shifted = [edges[0], edges[1] + 0.4 / 3.125e9]
    _, wrong = div.count(phase, [31], [], shifted, shifted)
    assert len(wrong) == 2


def test_loaded_ratio_follows_the_lines():
    ratios = [30, 31, 32]
    changes = [10e-9, 20e-9]
    assert div.loaded(ratios, changes, 5e-9) == 30
    assert div.loaded(ratios, changes, 15e-9) == 31
    assert div.loaded(ratios, changes, 25e-9) == 32
    assert div.loaded(ratios, changes, 20.1e-9) is None


def test_power_of_a_constant_current():
    times = [index * 1e-12 for index in range(1001)]
    current = [-2e-3] * len(times)
    assert div.power((times, current), 0.1e-9, 0.9e-9, 1.8) == pytest.approx(3.6e-3)


def test_schedule_changes_the_lines_between_edges():
    phase = div.Phase(3.125e9)
    edges, changes = div.schedule(phase, [31, 32, 30], div.RATIO_DELAY)
    assert len(edges) == 4 and len(changes) == 2
    for before, change, after in zip(edges, changes, edges[1:]):
        assert before < change < after


def test_schedule_without_run_in_counts_the_first_ratio_from_release():
    phase = div.Phase(3.125e9)
    release = 1e-9
    edges, changes = div.schedule(phase, [31, 30, 32], div.RATIO_DELAY, release, False)
    with_run_in, _ = div.schedule(phase, [31, 30, 32], div.RATIO_DELAY, release)
    start = math.ceil(phase.periods(release)) + 4
    assert phase.periods(edges[0]) == pytest.approx(start)
    assert [round(phase.periods(after) - phase.periods(before)) for before, after in zip(edges, edges[1:])] == \
        [31, 30, 32]
    assert with_run_in[0] - edges[0] == pytest.approx(31 / 3.125e9)
    assert div.loaded([31, 30, 32], changes, edges[0]) == 31
    assert div.loaded([31, 30, 32], changes, edges[1]) == 30
    assert div.loaded([31, 30, 32], changes, edges[2]) == 32


def test_default_deck_keeps_the_div_bench_run():
    class Corner:
        vdd = 1.8

        def includes(self, *circuits):
            return "* includes"

    phase = div.Phase(div.FREQUENCY)
    level = div.Level(0.65, 0.5)
    edges, changes = div.schedule(phase, div.SEQUENCE, div.RATIO_DELAY)
    plain = div.deck(Corner(), "count", phase, div.SEQUENCE, changes, edges[-1] + div.TAIL, div.COUNT_STEP, level)
    saved = div.deck(Corner(), "count", phase, div.SEQUENCE, changes, edges[-1] + div.TAIL, div.COUNT_STEP, level,
                     ["v(xdiv.os)"], 1e-9)
    assert "wrdata count.txt v(out) v(outb) i(vdiv)\n" in plain
    assert "wrdata count.txt v(out) v(outb) i(vdiv) v(xdiv.os)\n" in saved
    assert f"{div.RELEASE:.4e}" in plain and f"{1e-9:.4e}" in saved and f"{div.RELEASE:.4e}" not in saved


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text("0 0.1 0 0.2 0 x\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.table(path, 3)


def test_high_time_is_the_shortest_span():
    phase = div.Phase(3.125e9)
    rising = [phase.time(40), phase.time(71)]
    falling = [phase.time(46), phase.time(75.5)]
    assert div.high_time(phase, rising, falling) == pytest.approx(4.5)


def test_high_time_without_a_fall_fails():
    phase = div.Phase(3.125e9)
    with pytest.raises(ngspice.BenchError):
        div.high_time(phase, [phase.time(40)], [phase.time(30)])


def sine(common, amplitude, frequency, stop=4e-9, step=1e-12):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [common + amplitude * math.sin(2 * math.pi * frequency * time) for time in times]


def test_tank_level_of_a_sine():
    times, values = sine(0.65, 0.6, 3.1e9)
    level = div.level_of(times, values, settle=1e-9)
    assert level.common == pytest.approx(0.65, abs=2e-3)
    assert level.amplitude == pytest.approx(0.6, abs=2e-3)
    assert level.frequency == pytest.approx(3.1e9, rel=1e-3)


def test_tank_level_of_a_flat_line_fails():
    times = [index * 1e-12 for index in range(4000)]
    with pytest.raises(ngspice.BenchError):
        div.level_of(times, [0.65] * len(times), settle=1e-9)


def test_tank_level_of_a_growing_swing_fails():
    times, values = sine(0.65, 0.6, 3.1e9)
    values = [0.65 + (value - 0.65) * time / 4e-9 for time, value in zip(times, values)]
    with pytest.raises(ngspice.BenchError):
        div.level_of(times, values, settle=1e-9)


def test_tank_level_before_settling_fails():
    times, values = sine(0.65, 0.6, 3.1e9, stop=1e-9)
    with pytest.raises(ngspice.BenchError):
        div.level_of(times, values, settle=2e-9)


def test_delay_shift_follows_the_ratio():
    phase = div.Phase(3.125e9)
    ratios = [31, 32, 30, 31]
    edges = edges_for(phase, ratios)
    changes = [(a + b) / 2 for a, b in zip(edges, edges[1:])][:-1]
    late = {32: 3e-12, 30: -1e-12}
    shifted = [edges[0]] + [edge + late.get(ratio, 0.0) for edge, ratio in zip(edges[1:], ratios)]
    found = div.delays(phase, ratios, changes, shifted)
    assert sorted(found) == [30, 31, 32]
    assert div.delay_shift(found) == pytest.approx(4e-12, abs=1e-15)


def test_delay_wraps_around_the_input_period():
    phase = div.Phase(3.125e9)
    ratios = [31, 31, 31]
    edges = edges_for(phase, ratios)
    edges = [edge - 0.1e-12 for edge in edges[:2]] + [edge + 0.1e-12 for edge in edges[2:]]
    found = div.delays(phase, ratios, [], edges)
    assert div.delay_shift({31: found[31], 30: found[31]}) == pytest.approx(0.2e-12, abs=1e-15)


def test_delay_shift_needs_two_ratios():
    with pytest.raises(ngspice.BenchError):
        div.delay_shift({31: [1e-12, 2e-12]})


def test_skew_picks_the_largest_either_sign():
    rising = [10e-9, 20e-9, 30e-9]
    assert div.skew(rising, [10e-9 - 5e-12, 20e-9 + 8e-12, 30e-9 - 2e-12], 320e-12) == pytest.approx(-8e-12)
    assert div.skew(rising, [10e-9 + 5e-12, 20e-9 - 8e-12, 30e-9], 320e-12) == pytest.approx(8e-12)


def test_skew_without_a_partner_fails():
    with pytest.raises(ngspice.BenchError):
        div.skew([10e-9, 20e-9], [10e-9], 320e-12)
