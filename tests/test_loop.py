import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import ngspice  # noqa: E402


def square(times, edges, width, vdd=1.8):
    """Samples of a square wave that rises at each edge and stays high for width."""
    return [vdd if any(edge <= time < edge + width for edge in edges) else 0.0 for time in times]


def write_table(path, times, *columns):
    lines = []
    for index, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[index]:.6e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


# edge pairing

def test_errors_take_the_nearest_divider_edge_with_sign():
    dtc = [10e-9, 20e-9, 30e-9]
    divider = [10.03e-9, 19.98e-9, 30e-9, 39e-9]
    errors = loop.detector_errors(dtc, divider)
    assert errors == pytest.approx([30e-12, -20e-12, 0.0], abs=1e-15)


def test_errors_need_a_divider_edge():
    with pytest.raises(ngspice.BenchError):
        loop.detector_errors([10e-9], [])


def test_lock_error_is_the_worst_of_the_last_cycles_in_either_order():
    early = [100e-12] + [1e-12] * 19 + [-7e-12]
    assert loop.lock_error(early) == pytest.approx(7e-12)
    late = [100e-12] + [-7e-12] + [1e-12] * 19
    assert loop.lock_error(late) == pytest.approx(7e-12)
    assert loop.lock_error([0.0] * 20 + [2e-12, -3e-12], cycles=2) == pytest.approx(3e-12)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(ngspice.BenchError):
        loop.lock_error([1e-12] * 19)


# waveform files

def test_loop_edges_start_after_restart(tmp_path):
    step = 5e-12
    times = [index * step for index in range(int(80e-9 / step))]
    dtc = square(times, [10e-9 + k * 10e-9 for k in range(7)], 2e-9)
    divider = square(times, [5e-9, 30.05e-9, 40.05e-9, 50.05e-9, 60.05e-9, 70.05e-9], 3e-9)
    restart = [1.8 if time < 22e-9 else 0.0 for time in times]
    path = tmp_path / "loop.dat"
    write_table(path, times, dtc, divider, restart)
    dtc_edges, divider_edges, end = loop.loop_edges(path, 0.9)
    assert dtc_edges[0] == pytest.approx(30e-9, abs=step)
    assert divider_edges[0] == pytest.approx(30.05e-9, abs=step)
    errors = loop.detector_errors(dtc_edges, divider_edges)
    assert errors == pytest.approx([50e-12] * len(errors), abs=6e-12)
    assert end == pytest.approx(times[-1])


def test_loop_edges_fail_without_restart(tmp_path):
    times = [index * 1e-11 for index in range(1000)]
    path = tmp_path / "loop.dat"
    write_table(path, times, [0.0] * 1000, [0.0] * 1000, [1.8] * 1000)
    with pytest.raises(ngspice.BenchError):
        loop.loop_edges(path, 0.9)


def test_loop_edges_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ngspice.BenchError):
        loop.loop_edges(tmp_path / "absent.dat", 0.9)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 0 0 0\n1e-9 nonsense 1e-9 0 1e-9 0\n")
    with pytest.raises(ngspice.BenchError):
        loop.loop_edges(garbled, 0.9)
    short = tmp_path / "short.dat"
    short.write_text("0 0 0 0\n")
    with pytest.raises(ngspice.BenchError):
        loop.loop_edges(short, 0.9)


def test_power_comes_from_every_supply_and_fails_on_a_failed_measure():
    log = "\n".join(f"supply_{name} = -{index + 1}e-3" for index, name in enumerate(loop.SUPPLIES))
    powers = loop.supply_power(log, 1.8)
    assert powers["ref"] == pytest.approx(1.8)
    assert powers["dco"] == pytest.approx(4 * 1.8)
    broken = log.replace("supply_dco = -4e-3", "meas tran supply_dco avg i(vdco) failed!")
    with pytest.raises(ngspice.BenchError):
        loop.supply_power(broken, 1.8)


# presets

def test_gears_at_thirty_kilohertz():
    steps = loop.gears(30e3, 3.125e9)
    assert steps["beta_fast"] == 13
    assert steps["beta_track"] == 2
    assert steps["beta_fast"] * 30e3 / 3.125e9 * 10e-9 >= 1.2e-12
    assert loop.gears(15e3, 3.125e9)["beta_fast"] == 25


def test_gears_refuse_a_bad_gain():
    with pytest.raises(ngspice.BenchError):
        loop.gears(0.0, 3.125e9)
    with pytest.raises(ngspice.BenchError):
        loop.gears(1e3, 3.125e9)


def test_table_spans_one_dco_period():
    entries = loop.table_entries(320e-12, 0.3e-12)
    assert len(entries) == 17
    assert entries[0] == 0
    assert entries[8] == round(160 / 0.3)
    assert entries[16] == round(320 / 0.3)
    with pytest.raises(ngspice.BenchError):
        loop.table_entries(320e-12, 0.1e-12)


def test_bank_codes_of_a_linear_bank():
    coarse, medium, fine = loop.bank_codes(3.125e9, 2.85e9, 40e6, 2.5e6, 30e3)
    assert 2.85e9 + coarse * 40e6 + medium * 2.5e6 + fine * 30e3 == pytest.approx(3.125e9, abs=15e3)
    assert abs(fine - 512) < 2.5e6 / 30e3
    with pytest.raises(ngspice.BenchError):
        loop.bank_codes(5e9, 2.85e9, 40e6, 2.5e6, 30e3)


def test_spice_numbers():
    assert loop.spice_number("0.3p") == pytest.approx(0.3e-12)
    assert loop.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert loop.spice_number("10m") == pytest.approx(10e-3)
    assert loop.spice_number("2.85e9") == pytest.approx(2.85e9)
    with pytest.raises(ngspice.BenchError):
        loop.spice_number("fast")


def test_wrapper_puts_the_first_listed_output_at_the_top_bit():
    presets = {"coarse": 5, "medium": 24, "fine": 500, "fine_gain_hz": 30e3, "frequency": 3.125e9,
               "table": loop.table_entries(320e-12, 0.3e-12)}
    text, _ = loop.wrapper(presets)
    outputs = loop.logic_outputs()
    assert "assign out_high[16] = coarse_bits[0];" in text
    assert "assign out_low[0] = gain_limit;" in text
    assert len(outputs) == 34
    assert "204'h42b" in text
    assert "in_bits[2]" in text and "wire ckref = in_bits[2];" in text


# deck

def test_static_controls_hold_each_line_at_its_preset_bit():
    lines = loop.static_controls({"coarse": 5, "medium": 18, "trim": 2}).splitlines()
    assert len(lines) == 11
    assert "xhold_coarse0 vdd_dig 0 0 vdd_dig vdd_dig coarse0 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_coarse1 0 0 0 vdd_dig vdd_dig coarse1 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_medium4 vdd_dig 0 0 vdd_dig vdd_dig medium4 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_medium0 0 0 0 vdd_dig vdd_dig medium0 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_trim1 vdd_dig 0 0 vdd_dig vdd_dig trim1 sky130_fd_sc_hd__buf_2" in lines


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text(".param vdd=1.8\n")
        self.netlist.write_text("* no cells\n")


def test_deck_runs_one_analysis_and_shifts_by_delay(tmp_path):
    presets = loop.behavioural_presets()
    text = loop.deck(FakeCorner(tmp_path), frozenset(loop.BLOCKS), "logic.vvp", 20e-12, 100e-9,
                     tmp_path / "loop.dat", 5e-12, presets)
    cards = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    assert ".tran" not in cards and ".meas" not in cards
    assert cards.count("tran") == 1 and cards.count("meas") == len(loop.SUPPLIES)
    assert "sin(0 0.4 1e+08 1.020000e-09 0 0)" in text
    assert ".save v(xtop.ckdtc) v(xtop.ckdiv) v(restart) i(vref)" in text
    with pytest.raises(ngspice.BenchError):
        loop.deck(FakeCorner(tmp_path), frozenset(loop.BLOCKS), "logic.vvp", -2e-9, 100e-9,
                  tmp_path / "loop.dat", 5e-12, presets)


def test_wrapper_holds_back_only_restart():
    presets = {"coarse": 5, "medium": 24, "fine": 500, "fine_gain_hz": 30e3, "frequency": 3.125e9,
               "table": loop.table_entries(320e-12, 0.3e-12)}
    text, _ = loop.wrapper(presets, restart_delay=631e-12)
    assert "wire #631 restart_late = restart;" in text
    assert "assign out_low[1] = restart_late;" in text
    assert text.count("#") == 1
